* qdiv: device sizes of the schematic, written by `python -m covast.sizing.qdiv --params`
* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.
* <dev>_W is the total width (fingers x finger width) in um, <dev>_NF the finger count;
* <segment>_L the length of every device of that string segment, RD_L every dummy's (the
* longest device's: a dummy covers its neighbour's whole length), RPU_L one pull-up strip's (the widths are the models' bins, res_xhigh_po_5p73 and _0p35);
* CM_W, CM_L one MIM unit's; the counts are the schematic's vector instances.
.param MN_W=5 MN_L=0.5 MN_NF=1
.param MP_W=20 MP_L=0.5 MP_NF=2
.param MR_W=30 MR_L=0.15 MR_NF=6
.param RS0_L=100.21 RS1_L=117.61 RS2_L=90.655 RS3_L=112.745 RS4_L=99.265 RR0_L=101.97 RR1_L=91.86 RI1_L=279.935 RI2_L=179.535 RI3_L=236.28 RI4_L=197.225
.param RD_L=117.61 RPU_L=51 CM_W=10 CM_L=10
