conv: whole converter from reset, 10 nA in range 1, then 1 uA in range 2
.include $ROOT/bench/fixture.spice

* one segment per range, each opened by a reset pulse; current and range change inside the pulse
* each segment holds three events at 10 us with room for the slowest corner; in range 2 the
* first event comes about two periods after the release (20.3 us at ss_cold, 18.4 us at tt)
isen vrefl iin pwl(0 10n 60.2u 10n 60.21u 1u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 60.2u 0 60.201u {vddd})
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd}
+ 60u {vddd} 60.001u 0 61u 0 61.001u {vddd})

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(xdut.ph) v(rst_n) v(xdut.xflag)
* maximum step 200 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 110u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(xdut.ev) v(xdut.ph) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
