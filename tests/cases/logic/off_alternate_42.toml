# Off ramp whose boundary is the alternating code 101010
expected_code = 27
expected_off_code = 42

[parameters]
I_FIXED = 7.37e-6
I_BIT5 = 4.06e-6
I_BIT4 = 2.03e-6
I_BIT3 = 1.015e-6
I_BIT2 = 0.508e-6
I_BIT1 = 0.254e-6
I_BIT0 = 0.127e-6
C_EFF = 5.3e-12
V_START = 0.0
VREF = 0.7
TAU_RESET = 2.0e-9
VTH = 0.4
V_OFFSET = 0.0
DELAY = 5.0e-9

[off_parameters]
I_FIXED = 3.75e-6
I_STEP = 39.7e-9
C_OFF = 0.4309e-12
VTH = 0.4
DELAY = 8.3e-9
RESET_DELAY = 3.0e-9
