* stress test deck: an inverter and two switches on boosted gates
.include stress_cells.spice
vvdd vdd 0 1.2
vin in 0 pulse(0 1.2 0 100p 100p 5n 10n)
xdut vdd 0 in out ck top_cell

.tran 10p 20n
.control
save all
run
write stress.raw
.endc
.end
