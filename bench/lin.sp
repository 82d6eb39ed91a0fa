lin: event rate against input current, 1 nA to 80 nA in range 1, 0.1 uA to 10 uA in range 2
.include $ROOT/bench/fixture.spice

* one segment per current, each opened by a reset pulse; current and range change inside the pulse
* a segment holds three events with a quarter to a third more time for the slowest corner,
* or its ramp window; the ramp points come last in range 1, long after the bias has settled.
* the 3 uA and 10 uA segments also hold the 5 us in which the common gate settles after a release
isen vrefl iin pwl(0 80n 25.2u 80n 25.21u 30n 40.2u 30n 40.21u 10n 81.2u 10n 81.21u 3n
+ 94.2u 3n 94.21u 1n 127.2u 1n 127.21u 100n 528.2u 100n 528.21u 300n
+ 662.2u 300n 662.21u 1u 703.2u 1u 703.21u 3u 721.2u 3u 721.21u 10u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 127.2u 0 127.201u {vddd})
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd}
+ 25u {vddd} 25.001u 0 26u 0 26.001u {vddd} 40u {vddd} 40.001u 0 41u 0 41.001u {vddd}
+ 81u {vddd} 81.001u 0 82u 0 82.001u {vddd} 94u {vddd} 94.001u 0 95u 0 95.001u {vddd}
+ 127u {vddd} 127.001u 0 128u 0 128.001u {vddd} 528u {vddd} 528.001u 0 529u 0 529.001u {vddd}
+ 662u {vddd} 662.001u 0 663u 0 663.001u {vddd} 703u {vddd} 703.001u 0 704u 0 704.001u {vddd}
+ 721u {vddd} 721.001u 0 722u 0 722.001u {vddd})

* the 1 nA and 3 nA points are read from a ramp of 200 mV (20 fC at 1 nA), which the default
* current tolerance resolves (note CI budget); a charge tolerance of 1 fC makes the step control
* resolve each trip of the discriminator, where the default let the time step collapse
* (note Time step collapse at ss_cold)
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(xdut.out) v(rst_n) v(xdut.xflag)
* maximum step 200 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 731.5u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata lin.dat v(xdut.ev) v(xdut.out) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
