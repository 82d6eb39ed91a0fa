supply: VDDA current over whole events at 10 nA in range 1 and 1 uA in range 2
.include $ROOT/bench/fixture.spice
* sensor current
isen vrefl iin pwl(0 10n 55.2u 10n 55.21u 1u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 55.2u 0 55.201u {vddd})
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd} 55u {vddd} 55.001u 0 56u 0 56.001u {vddd})

* a charge tolerance of 1 fC makes the step control resolve each trip of the discriminator;
* with the default the time step collapsed at a trip (note Time step collapse at ss_cold).
* KLU gives the figures of the default solver at about 13% less CPU (note CI budget)
.option method=gear reltol=1e-4 chgtol=1e-15 klu
.control
set num_threads=1
save v(xdut.ev) i(vdda)
* maximum step 200 ns, chosen against a run of this deck at 20 ns (note CI budget)
tran 10n 100u 0 200n uic
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(xdut.ev) i(vdda)
shell sh $ROOT/bench/cpu.sh
.endc
.end
