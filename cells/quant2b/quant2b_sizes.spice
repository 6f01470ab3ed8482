* quant2b: the .param lines of its blocks, written by `python -m covast.sizing.quant2b`
* (each block's own parameter file, unchanged); `make sizing-check` holds it. Do not edit.
* ---- from cells/qdiv/qdiv_sizes.spice
.param MN_W=5 MN_L=0.5 MN_NF=1
.param MP_W=20 MP_L=0.5 MP_NF=2
.param MR_W=30 MR_L=0.15 MR_NF=6
.param RS0_L=100.21 RS1_L=117.61 RS2_L=90.655 RS3_L=112.745 RS4_L=99.265 RR0_L=101.97 RR1_L=91.86 RI1_L=279.935 RI2_L=179.535 RI3_L=236.28 RI4_L=197.225
.param RD_L=117.61 RPU_L=51 CM_W=10 CM_L=10
* ---- from cells/clkcmp/clkcmp_sizes.spice
.param DUM_W=10 DUM_L=1 DUM_NF=2
.param LATN_W=6 LATN_L=0.15 LATN_NF=2
.param LATP_W=4 LATP_L=0.15 LATP_NF=2
.param NANDN_W=12 NANDN_L=0.15 NANDN_NF=2
.param NANDP_W=2 NANDP_L=0.15 NANDP_NF=1
.param PAIR_W=40 PAIR_L=1 PAIR_NF=8
.param RSTI_W=1 RSTI_L=0.15 RSTI_NF=1
.param RSTO_W=1 RSTO_L=0.15 RSTO_NF=1
.param TAIL_W=4 TAIL_L=0.5 TAIL_NF=2
