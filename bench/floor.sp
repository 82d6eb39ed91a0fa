floor: range-1 readings at 100 pA and 10 pA from the integrator ramp, against periods and ramp at 10 nA
.include $ROOT/bench/fixture.spice

* one segment per current, each opened by a reset pulse; the current changes inside the pulse
isen vrefl iin pwl(0 10n 57.7u 10n 57.71u 100p 165.7u 100p 165.71u 10p)

* controls at VDDD levels, 1 ns edges, clock stopped, range 1 forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 0
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd}
+ 57.5u {vddd} 57.501u 0 58.5u 0 58.501u {vddd} 165.5u {vddd} 165.501u 0 166.5u 0 166.501u {vddd})

* 10 pA moves 1 fC in 100 us, so the current tolerance is 1 fA and the charge tolerance follows
* it; KLU gives the figures of the default solver at less CPU (note CI budget)
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 klu
.control
set num_threads=1
save v(xdut.ev) v(xdut.out) v(rst_n) v(xdut.xflag)
* maximum step 500 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 273.5u 0 500n uic
set wr_singlescale
set wr_vecnames
wrdata floor.dat v(xdut.ev) v(xdut.out) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
