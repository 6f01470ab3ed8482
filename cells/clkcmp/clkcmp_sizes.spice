* clkcmp: device sizes of the schematic, written by `python -m covast.sizing.clkcmp`
* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.
* <class>_W is the total width (fingers x finger width) in um, <class>_NF the finger count.
.param DUM_W=10 DUM_L=1 DUM_NF=2
.param LATN_W=6 LATN_L=0.15 LATN_NF=2
.param LATP_W=4 LATP_L=0.15 LATP_NF=2
.param NANDN_W=12 NANDN_L=0.15 NANDN_NF=2
.param NANDP_W=2 NANDP_L=0.15 NANDP_NF=1
.param PAIR_W=40 PAIR_L=1 PAIR_NF=8
.param RSTI_W=1 RSTI_L=0.15 RSTI_NF=1
.param RSTO_W=1 RSTO_L=0.15 RSTO_NF=1
.param TAIL_W=4 TAIL_L=0.5 TAIL_NF=2
