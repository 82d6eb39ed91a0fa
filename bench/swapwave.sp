swapwave: S, OUT and EV around range-1 swaps at 100 nA and range-2 swaps at 10 uA
.include $ROOT/bench/fixture.spice

* range 1 from the first release at 20 us, range 2 from the second at 26 us; current and
* range change inside the reset pulse, and the common gate settles within 5 us of the release
isen vrefl iin pwl(0 100n 25.2u 100n 25.21u 10u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 25.2u 0 25.201u {vddd})
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd}
+ 25u {vddd} 25.001u 0 26u 0 26.001u {vddd})

.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.s) v(xdut.out) v(xdut.ev) v(rst_n) v(xdut.xflag)
* a 20 ns maximum step, the reference step of the CI decks, since the picture is the point;
* nothing is kept before 21 us
tran 1n 34u 21u 20n uic
meas tran s_min_range1 min v(xdut.s) from=22u to=25u
meas tran s_max_range2 max v(xdut.s) from=31u to=34u
set wr_singlescale
set wr_vecnames
wrdata swapwave.dat v(xdut.s) v(xdut.out) v(xdut.ev) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
