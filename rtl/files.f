pi_wires.sv
sync_bit.sv
adder.sv
constant_adder.sv
gearbox.sv
counter_sums.sv
saturating_counter.sv
prbs7_check.sv
cdr_detector.sv
cdr_sums.sv
cdr_filter.sv
boost_adapt.sv
calib.sv
sequencer.sv
regs.sv
lepsa_logic.sv
