conv: whole converter from reset, 10 nA in range 1, then 1 uA in range 2
.include $ROOT/bench/fixture.spice
* sensor current
isen vrefl iin pwl(0 10n 95.2u 10n 95.21u 1u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 95.2u 0 95.201u {vddd})
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 20u 0 20.001u {vddd} 95u {vddd} 95.001u 0 96u 0 96.001u {vddd})

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.ev) v(xdut.ph) v(xdut.xflag)
tran 10n 180u 0 20n uic
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(xdut.ev) v(xdut.ph) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
