* Bench references
* VREF and VTH through 10 kOhm, IREF with its source's own impedance
vvref vref_source 0 {vref}
rvref vref_source vref 10k
vvth vth_source 0 {vth}
rvth vth_source vth 10k
iiref 0 iref {iref}
rsource iref 0 10meg
csource iref 0 1p
