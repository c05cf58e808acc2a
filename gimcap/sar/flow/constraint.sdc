# ----------------------------------------------------------------------------
# constraint.sdc: sarlogic, asynchronous, no clock
# ----------------------------------------------------------------------------

# Every register is clocked by a decision's own handshake, so no clock is
# declared and the flow neither builds a tree nor repairs timing. The
# decision times are measured at transistor level.
current_design sarlogic
