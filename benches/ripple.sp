Watchdog under a square supply ripple
.include ../circuits/ontime_watchdog.sp
.include watchdog_fixture.sp
.param reset_at=90n clock_at=20n

* Square ripple from ripple_low up by ripple, with the corner's frequency, edges and phase
vsupply vdd 0 pulse({ripple_low} {ripple_low+ripple} {ripple_delay} {ripple_edge} {ripple_edge}
+ {0.5/ripple_frequency-ripple_edge} {1/ripple_frequency})
.include watchdog_sequence.sp
.end
