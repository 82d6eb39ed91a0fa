conv: whole converter from reset, 10 nA in range 1, then 1 uA in range 2
.include $ROOT/bench/fixture.spice
* sensor current
isen vrefl iin pwl(0 10n 77u 10n 77.01u 1u)

* controls at VDDD levels, 1 ns edges, clock stopped, range forced
vclk clk 0 0
vforce force 0 {vddd}
vfrange frange 0 pwl(0 0 77u 0 77.001u {vddd})
vrst rst_n 0 pwl(0 {vddd} 3u {vddd} 3.001u 0 4u 0 4.001u {vddd} 78u {vddd} 78.001u 0 80u 0 80.001u {vddd})

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xdut.ev) v(xdut.ph) v(xdut.xflag)
tran 2n 162u uic
set wr_singlescale
set wr_vecnames
wrdata conv.dat v(xdut.ev) v(xdut.ph) v(xdut.xflag)
shell sh $ROOT/bench/cpu.sh
.endc
.end
