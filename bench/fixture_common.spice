* converter fixture without core1: the levels above the leaf cells, supplies, references
* through 1 kOhm, sensor and output loads. Plain decks reach it through fixture.spice, and
* the model's generated decks include it directly, since their cell netlist carries core1.
.include $ROOT/spice/orcif.spice
.include $ROOT/spice/pair2.spice
.include $ROOT/spice/steer.spice
.include $ROOT/spice/drv.spice
.include $ROOT/spice/ctrl_cosim.spice

* supplies and references ramp up from zero over 5 us, so no junction is forward
* biased on the way; the run starts without an operating point
* a bench that brings VDDD up after VDDA sets vddd_delay after including this file
.param vddd_delay=0
vdda vdda 0 pwl(0 0 0.5u 0 5u {vdd})
vddd vddd 0 pwl(0 0 {0.5u + vddd_delay} 0 {5u + vddd_delay} {vddd})

vrefh refh 0 pwl(0 0 0.5u 0 5u 2.0)
rrefh refh vrefh 1k
vrefl refl 0 pwl(0 0 0.5u 0 5u 1.0)
rrefl refl vrefl 1k

* sensor: 10 pF and 100 GOhm returned to VREFL, its current source in the deck
csen iin vrefl 10p
rsen iin vrefl 100G

xdut iin vrefh vrefl vdda vddd 0 clk rst_n force frange evt range ovr orcif

cevt evt 0 10f
crange range 0 10f
covr ovr 0 10f
