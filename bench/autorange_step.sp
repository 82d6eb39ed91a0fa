autorange_step: 1 uA, down to 30 nA and back, with the clock running
.include $ROOT/bench/fixture.spice
* 1 uA switches up within a few range-1 periods and gives 10 us periods in range 2; at 30 nA
* the down rule fires 625 clocks after the last range-2 event, and range 1 runs at 3.3 us
isen vrefl iin pwl(0 1u 62u 1u 62.01u 30n 250u 30n 250.01u 1u)

* controls at VDDD levels, 1 ns edges, 4 MHz clock from 1 us before the release, FORCE low
vclk clk 0 pulse(0 {vddd} 19u 1n 1n 124n 250n)
vforce force 0 0
vfrange frange 0 0
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd})

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(evt) v(range) v(ovr) v(iin) v(vrefl) v(xdut.ev) v(rst_n) v(xdut.xflag)
tran 10n 296u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata autorange_step.dat v(evt) v(range) v(ovr) v(iin) v(vrefl) v(xdut.ev) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
