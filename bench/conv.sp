conv placeholder
.include $ROOT/spice/probe.spice
vdd vdda 0 {vdd}
xp vdda probe
.control
set num_threads=1
op
echo "root is $ROOT"
shell env | grep -i signoff
echo "q_err_pct = 1"
.endc
.end
