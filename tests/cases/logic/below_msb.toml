# Ramp that clears the MSB and keeps every lower bit
expected_code = 31
expected_off_code = 36

[parameters]
I_FIXED = 7.37e-6
I_BIT5 = 4.06e-6
I_BIT4 = 2.03e-6
I_BIT3 = 1.015e-6
I_BIT2 = 0.508e-6
I_BIT1 = 0.254e-6
I_BIT0 = 0.127e-6
C_EFF = 5.543e-12
V_START = 0.0
VREF = 0.7
TAU_RESET = 2.0e-9
VTH = 0.4
V_OFFSET = 0.0
DELAY = 5.0e-9
