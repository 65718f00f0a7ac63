"""Nominal design values of the channel and its bench"""

FEEDBACK_RESISTANCE = 1.0e6
SET_RESISTANCE = 500.0e3
REFERENCE_STEPS = 128

VREFA = 0.6
REFP = 0.85
REFN = 0.35
VISET = 1.1
SBIAS = 0.7

UNIT_CURRENT = (VISET - VREFA) / (REFERENCE_STEPS * SET_RESISTANCE)

# Earliest instant after release from which the wake bench reads a slow tail
TAIL_FROM = 25e-6

RESULT_CYCLES_AFTER_HOLD = 11
CLOCK_PERIOD = 1e-6

# Sequencer cycles after wake-up (rtl/cayro_sar_ctrl.sv)
RELEASE_CYCLE = 6
HOLD_CYCLE = 38
REPEAT_CYCLES = 32

# The benches release PD on a falling CLK edge. PD then passes the two-flop
# synchroniser, so cycle 0 is the third rising edge, 2.5 cycles later.
RELEASE_TO_CYCLE_ZERO = 2.5

# Worst comparator.t_decide_ns over the corners, the drawn comparator's at ss_cold
COMPARATOR_DECISION_NS = 81.3
