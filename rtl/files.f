pi_wires.sv
sync_bit.sv
gearbox.sv
prbs7_check.sv
cdr_filter.sv
boost_adapt.sv
calib.sv
sequencer.sv
regs.sv
lepsa_logic.sv
