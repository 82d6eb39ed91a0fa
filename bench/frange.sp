frange: range forced up and back down at 72 nA with the 10 pF sensor
.include $ROOT/bench/fixture.spice
isen vrefl iin 72n

* controls at VDDD levels, 1 ns edges, clock stopped
* the up-switch falls about halfway through the second range-1 period, clear of the swap before it
* the range-2 stretch holds three events at 139 us with room for a first period twice as long
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 22.1u 0 22.101u {vddd} 722.1u {vddd} 722.101u 0)
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd})

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(iin) v(vrefl) v(frange) v(rst_n) v(xdut.xflag)
* maximum step 200 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 726.1u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata frange.dat v(xdut.ev) v(iin) v(vrefl) v(frange) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
