* sfdr: 5 cycles in 64 points at -0.5 dBFS with the trim words at mid-code, power and device stress
.param period=50n duty=0.5 ripple=0
.include common/harness.inc
.include ../build/stimuli/sfdr.inc
.include ../spice/verdigris_dac.spice

* steps are held to 0.1 ns: a longer step that takes a whole self-timed edge sends Newton far off,
* and the kit's OSDI models, which have no limiting, return NaN there (doc/notes/ngspice_timestep.md)
.option method=gear
.tran 1n {(stimulus_periods+1)*period} 0 0.1n uic

.control
* save all would store every inner node of the MIM and poly cells, so we save the MOSFET
* terminal nets that meas/stress.py finds in this run's own netlist, passed in a variable
* because a save inside a sourced script does not reach the circuit
shell rm -f stress_nets.cmd
shell python3 $ROOT/meas/stress.py run.sp cells.spice --saves stress_nets.cmd
source stress_nets.cmd
if $?stress_nets = 0
echo "sfdr: no list of MOSFET terminal nets, nothing simulated"
quit 1
end
save v(out) v(vdda_src) v(vdds_src) v(vref_src) i(vvdda) i(vvdds) i(vvref) $stress_nets
run
rusage time
wrdata out.txt v(out)
write stress.raw

* whole periods of the record, supplies and reference
let supply_power = -v(vdda_src)*i(vvdda) - v(vdds_src)*i(vvdds) - v(vref_src)*i(vvref)
meas tran power_avg avg supply_power from=250n to=3450n
let power_mw = power_avg*1e3
print power_mw
.endc
.end
