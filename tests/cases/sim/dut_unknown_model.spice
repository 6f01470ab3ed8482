* A DUT with the right ports whose one device names a model no library defines:
* ngspice must fail to set the circuit up, and the runner must record a failed run.
.subckt ladder21 VTOP VMID VSS P1U P2U P1L P2L
XC1 VTOP VMID nokit_cap_model W=25 L=25
XC2 VMID VSS nokit_cap_model W=25 L=25
.ends
