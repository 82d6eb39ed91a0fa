ovr: 20 uA in range 2 with the clock running, then 5 uA
.include $ROOT/bench/fixture.spice
* 20 uA for 6 us after the release (about 12 events), then 5 uA for the first event and
* five periods of about 2 us, with room for the slowest corner
isen vrefl iin pwl(0 20u 26u 20u 26.01u 5u)

* controls at VDDD levels, 1 ns edges, 4 MHz clock for the overrange detector, range 2 forced
* the clock starts 1 us before the release; the reset is asynchronous and needs no clock
vclk clk 0 pulse(0 {vddd} 19u 1n 1n 124n 250n)
vforce force 0 {vddd}
vfrange frange 0 {vddd}
* the first reset lasts 17 us so that the bias has started before anything is measured
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd})

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) v(ovr) v(rst_n) v(xdut.xflag)
tran 10n 41u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata ovr.dat v(xdut.ev) v(ovr) v(rst_n) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
