lin: event rate against input current, 1 nA to 80 nA in range 1, 0.1 uA to 10 uA in range 2
.include $ROOT/bench/fixture.spice

* one segment per current, each opened by a reset pulse; current and range change inside the pulse
* the ramp points come last in range 1, long after the bias has settled
isen vrefl iin pwl(0 80n 24.9u 80n 24.91u 30n 38.4u 30n 38.41u 10n 76.9u 10n 76.91u 3n
+ 89.4u 3n 89.41u 1n 122.4u 1n 122.41u 100n 503.4u 100n 503.41u 300n
+ 639.4u 300n 639.41u 1u 687.4u 1u 687.41u 3u 708.4u 3u 708.41u 10u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 122.4u 0 122.401u {vddd})
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd}
+ 24.7u {vddd} 24.701u 0 25.7u 0 25.701u {vddd} 38.2u {vddd} 38.201u 0 39.2u 0 39.201u {vddd}
+ 76.7u {vddd} 76.701u 0 77.7u 0 77.701u {vddd} 89.2u {vddd} 89.201u 0 90.2u 0 90.201u {vddd}
+ 122.2u {vddd} 122.201u 0 123.2u 0 123.201u {vddd} 503.2u {vddd} 503.201u 0 504.2u 0 504.201u {vddd}
+ 639.2u {vddd} 639.201u 0 640.2u 0 640.201u {vddd} 687.2u {vddd} 687.201u 0 688.2u 0 688.201u {vddd}
+ 708.2u {vddd} 708.201u 0 709.2u 0 709.201u {vddd})

rpace pace 0 1k

* the 1 nA and 3 nA points are read from a ramp of 200 mV, so the current and charge
* tolerances are taken well below the defaults
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17
.control
set num_threads=1
save v(xdut.ev) v(xdut.out) v(rst_n) v(xdut.xflag)
tran 10n 719.2u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata lin.dat v(xdut.ev) v(xdut.out) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
