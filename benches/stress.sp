* stress: MOSFET terminal voltages over the last 10 periods of the sine, for meas/stress.py
.param period=50n duty=0.5 ripple=0
.param record_periods=10
.include common/harness.inc
.include ../build/stimuli/sfdr.inc
.include ../spice/verdigris_dac.spice

* nothing is stored before tstart
.option method=gear
.tran 1n {(stimulus_periods+1)*period} {(stimulus_periods+1-record_periods)*period} 1n uic

.control
* save all would store every inner node of the MIM and poly cells, about nine times the data,
* so we save the MOSFET terminal nets that the script finds in this run's own netlist
shell rm -f stress_nets.cmd
shell python3 $ROOT/meas/stress.py run.sp cells.spice --saves stress_nets.cmd
source stress_nets.cmd
if $?stress_nets = 1
save $stress_nets
run
write stress.raw
else
echo "stress: no list of MOSFET terminal nets, nothing simulated"
quit 1
end
.endc
.end
