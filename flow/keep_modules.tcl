# Modules that synthesis keeps apart, sourced by flow/synth.tcl and by the flow (SYNTH_CANONICALIZE_TCL).
# ABC must not merge a tick or a vote into the adders of adder, constant_adder, cdr_sums and
# counter_sums, and it must map cdr_detector, cdr_filter and boost_adapt for their own delay
# rather than slow their one-cycle paths to the length of the two-cycle paths elsewhere. read_slang
# names each module after its instance (cdr_sums$lepsa_logic.u_cdr.u_sums), hence the patterns.
# Constants reach these modules as parameters, because a constant on a kept module's port needs a
# tie cell for each bit.
setattr -mod -set keep_hierarchy 1 adder* constant_adder* cdr_detector* cdr_sums* counter_sums* \
    cdr_filter* boost_adapt*
