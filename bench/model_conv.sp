model converter segments: whole converter, range forced, clock stopped, currents from the schedule
.include $ROOT/bench/fixture_common.spice

isen vrefl iin pwl(@CURRENT@)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(@FRANGE@)
vrst rst_n 0 pwl(@RESET@)

* options as in the conv bench: a charge tolerance of 1 fC makes the step control resolve each
* trip of the discriminator, and KLU saves CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(xdut.out) v(xdut.vth) v(vrefl) v(rst_n) v(xdut.xflag) v(xdut.s1a) v(xdut.s1b) v(xdut.s2a) v(xdut.s2b)
tran 10n @STOP@ 0 @STEP@ uic
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(xdut.ev) v(xdut.out) v(xdut.vth) v(vrefl) v(rst_n) v(xdut.xflag) v(xdut.s1a) v(xdut.s1b) v(xdut.s2a) v(xdut.s2b)
shell sh $ROOT/bench/cpu.sh
.endc
