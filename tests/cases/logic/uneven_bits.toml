# Uneven but monotonic branch currents
expected_code = 34
expected_off_code = 36

[parameters]
I_FIXED = 7.2e-6
I_BIT5 = 3.98e-6
I_BIT4 = 2.0e-6
I_BIT3 = 1.03e-6
I_BIT2 = 0.5e-6
I_BIT1 = 0.259e-6
I_BIT0 = 0.131e-6
C_EFF = 5.6e-12
V_START = 0.0
VREF = 0.7
TAU_RESET = 2.0e-9
VTH = 0.4
V_OFFSET = 0.0
DELAY = 5.0e-9
