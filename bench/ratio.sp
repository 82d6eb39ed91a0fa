ratio: range-1 gain at 10 nA over range-2 gain at 1 uA, both from event periods
.include $ROOT/bench/fixture.spice

* one segment per range, each opened by a reset pulse; current and range change inside the pulse
isen vrefl iin pwl(0 10n 57.7u 10n 57.71u 1u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 57.7u 0 57.701u {vddd})
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd}
+ 57.5u {vddd} 57.501u 0 58.5u 0 58.501u {vddd})

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.ev) v(rst_n) v(xdut.xflag)
* maximum step 200 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 105.5u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata ratio.dat v(xdut.ev) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
