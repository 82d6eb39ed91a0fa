* converter fixture: supplies, references through 1 kOhm, sensor, output loads
.include $ROOT/spice/orcif.spice
.include $ROOT/spice/core1.spice
.include $ROOT/spice/pair2.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/ctrl_cosim.spice

* supplies ramp up from zero: the run starts without an operating point
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* the run stops with "timestep too small" just after the supplies settle unless the step is
* kept short there; this unconnected pulse train puts breakpoints every 5 ns
vpace pace 0 pulse(0 1 0.9u 5n 5n 0 10n 60)

vrefh refh 0 2.0
rrefh refh vrefh 1k
vrefl refl 0 1.0
rrefl refl vrefl 1k

* sensor: 10 pF and 100 GOhm returned to VREFL, its current source in the deck
csen iin vrefl 10p
rsen iin vrefl 100G

xdut iin vrefh vrefl vdda vddd 0 clk rst_n force frange evt range ovr orcif

cevt evt 0 10f
crange range 0 10f
covr ovr 0 10f
