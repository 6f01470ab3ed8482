* qdiv: device sizes of the schematic, written by `python -m covast.sizing.qdiv --params`
* from sizing.json; `make sizing-check` holds this file equal to it. Do not edit by hand.
* <dev>_W is the total width (fingers x finger width) in um, <dev>_NF the finger count;
* RU_L one string unit's length, RPU_L one pull-up strip's (the widths are the models' bins,
* res_xhigh_po_5p73 and _0p35); the unit counts are the schematic's vector instances.
.param MN_W=5 MN_L=0.5 MN_NF=1
.param MP_W=20 MP_L=0.5 MP_NF=2
.param MR_W=30 MR_L=0.15 MR_NF=6
.param RU_L=10.2 RPU_L=51.4
