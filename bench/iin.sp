iin: IIN against VREFL in both ranges, range forced, clock stopped
.include $ROOT/bench/fixture.spice

* range 1 at 10 nA, then range 2 at 64 nA, 1 uA and 10 uA
isen vrefl iin pwl(0 10n 46u 10n 46.01u 64n 200u 64n 202u 1u 226u 1u 228u 10u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 46u 0 46.001u {vddd})
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd})

* read windows, high while a point is read; nothing is connected to it
vwindow window 0 pwl(0 0 26u 0 26.001u 1 45u 1 45.001u 0 180u 0 180.001u 1 200u 1 200.001u 0
+ 218u 0 218.001u 1 226u 1 226.001u 0 232u 0 232.001u 1 236u 1 236.001u 0)

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(iin) v(vrefl) v(xdut.t23) v(window) v(rst_n) v(xdut.xflag) v(xdut.cgin) v(xdut.xcg.gate)
tran 10n 236.5u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata iin.dat v(xdut.ev) v(iin) v(vrefl) v(xdut.t23) v(window) v(rst_n) v(xdut.xflag) v(xdut.cgin) v(xdut.xcg.gate)
shell sh $ROOT/bench/cpu.sh
.endc
.end
