* ladder21: device sizes of the schematic, written by `python -m covast.sizing.ladder21 --params`
* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.
* <class>_W is the total width (fingers x finger width) in um, <class>_NF the finger count;
* capacitor classes give one unit's W and L; the unit count is the schematic's vector instance.
.param INV1N_W=0.42 INV1N_L=0.15 INV1N_NF=1
.param INV1P_W=3.15 INV1P_L=0.15 INV1P_NF=1
.param INV2N_W=0.42 INV2N_L=0.15 INV2N_NF=1
.param INV2P_W=1.14 INV2P_L=0.15 INV2P_NF=1
.param S1_W=80 S1_L=0.15 S1_NF=16
.param S2_W=80 S2_L=0.15 S2_NF=16
.param S3_W=20 S3_L=0.15 S3_NF=4
.param S4_W=20 S4_L=0.15 S4_NF=4
.param CD_W=25 CD_L=25
.param CF_W=25 CF_L=25
