"""Every layout rule value the project draws with, in one place.

Values are in micrometres, named after the kit's rule names (the periphery rules of the
kit's design-rule manual, as spelled in the kit's KLayout deck `sky130A_mr.drc` and in the
messages of Magic's `drc(full)` style). A value marked "choice" is ours, not a kit rule: it is
never smaller than the kit rule it serves. Layer numbers (GDS layer/datatype) are the kit's
and are listed in LAYERS.

Deep n-well and Magic's GDS input (read in the kit's magic tech file, `cifinput` and
`extract` sections):
- Magic has no drawn p-well layer in GDS. It builds its `pwell` from TAP or DIFF outside
  NWELL, grown by 0.13 um and then closed over gaps up to 0.84 um (grow 0.42 / shrink 0.42);
  a shape on the p-well label or pin layer (64/59, 122/16) also makes pwell.
- The extraction's substrate is `pwell` and empty space *not over dnwell*. Over DNWELL
  (64/18) the pwell is an isolated node of its own: an nMOS there gets as body whatever
  p-tap its pwell patch reaches. A diff that stood more than about 1.1 um (0.84 + 2 x 0.13)
  from the p-tap strip would get a patch of its own, that is a floating body.
- So no marker layer is needed, but every nMOS row in the isolated p-well keeps its
  diff TAP_GAP (< PWELL_MERGE_MAX) from the p-tap strip of its line; the extraction is
  checked to give S3A/S3B and the upper drivers' nMOS the body VMID.
"""

GRID = 0.005                  # x.1b: manufacturing grid
DBU = 0.001                   # GDS database unit (1 nm)

# ---------------------------------------------------------------- layers (kit GDS numbers)
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "capm": (89, 44),
    # thick-oxide (g5v0d10v5) devices and the res_xhigh_po resistor (see the sections below)
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "urpm": (79, 20),
    "polyres": (66, 13),      # poly-resistor id (Magic: POLYRES), its length is the device's l
}
# pin shapes and their text: purpose 16 on the metal's layer number
PIN_PURPOSE = 16
PIN_LAYERS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
              "met4": (71, 16)}

# ---------------------------------------------------------------- wells
DNWELL_W = 3.0                # dnwell.2 (deck: dnwell.1): min deep n-well width
DNWELL_SP = 6.3               # dnwell.3 (deck: dnwell.2): min deep n-well spacing
NWELL_W = 0.84                # nwell.1
NWELL_SP = 1.27               # nwell.2a
NWELL_ENC_DNWELL = 0.4        # nwell.5a: nwell past the dnwell edge, outside
DNWELL_ENC_NWELL_HOLE = 1.03  # nwell.6 / nwell.5a: nwell over dnwell, inside the edge
DNWELL_SP_NWELL = 4.5         # nwell.7: dnwell to an unrelated nwell

# ---------------------------------------------------------------- diffusion and tap
DIFF_W = 0.15                 # difftap.1
DIFFTAP_SP = 0.27             # difftap.3
NWELL_ENC_PDIFF = 0.18        # difftap.8
NDIFF_SP_NWELL = 0.34         # difftap.9
NWELL_ENC_NTAP = 0.18         # difftap.10
PTAP_SP_NWELL = 0.13          # difftap.11
TAP_AREA = 0.07011            # nsd.10b / psd.10b: min tap area (um^2)
FET_W_MIN = 0.42              # diff/tap.2: min transistor width

# ---------------------------------------------------------------- implants
SDM_W = 0.38                  # nsdm.2 / psdm.2 (periphery nsd.1 / psd.1): min width
SDM_SP = 0.38                 # nsdm.1 / psdm.1: min spacing
SDM_ENC_DIFF = 0.125          # nsd.5a / psd.5a: implant enclosure of diff
SDM_ENC_TAP = 0.125           # nsd.5b / psd.5b: implant enclosure of tap
SDM_AREA = 0.265              # n/psdm.10a / n/psdm.10b: min implant area (um^2)

# ---------------------------------------------------------------- poly
POLY_W = 0.15                 # poly.1a
POLY_SP = 0.21                # poly.2
POLY_SP_DIFF = 0.075          # poly.4: field poly to diff
POLY_SP_TAP = 0.055           # poly.5: field poly to tap
DIFF_EXT_GATE = 0.25          # poly.7: diff past the gate
POLY_EXT_GATE = 0.13          # poly.8: poly past the diff (end cap)

# ---------------------------------------------------------------- licon, npc
LICON_W = 0.17                # licon.1 (deck: licon.3)
LICON_SP = 0.17               # licon.2
DIFF_ENC_LICON = 0.04         # licon.5a
DIFF_ENC_LICON_1D = 0.06      # licon.5c: in one direction
TAP_ENC_LICON_1D = 0.12       # licon.7: tap past its contact in one direction
POLY_ENC_LICON = 0.05         # licon.8
POLY_ENC_LICON_1D = 0.08      # licon.8a
LICON_SP_NPC = 0.09           # licon.4: diff contact to npc
LICON_SP_GATE = 0.055         # licon.11: diff contact to gate
POLY_LICON_SP_DIFF = 0.19     # licon.14: poly contact to diff
POLY_LICON_SP_PDIFF = 0.235   # licon.9 + psd.5a (Magic's rule): poly contact to p-diff
NPC_ENC_POLY_LICON = 0.1      # licon.15: npc enclosure of poly contact
NPC_W = 0.27                  # npc.1
NPC_SP = 0.27                 # npc.2
NPC_SP_GATE = 0.09            # npc.4: npc spacing to a gate

# ---------------------------------------------------------------- li1, mcon
LI_W = 0.17                   # li.1
LI_SP = 0.17                  # li.3
LI_ENC_LICON_1D = 0.08        # li.5: in one direction
LI_AREA = 0.0561              # li.6
MCON_W = 0.17                 # ct.1
MCON_SP = 0.19                # ct.2
# ct.4: mcon inside li (enclosure 0)

# ---------------------------------------------------------------- met1, via
M1_W = 0.14                   # m1.1
M1_SP = 0.14                  # m1.2
M1_WIDE_SP = 0.28             # m1.3ab: spacing to metal wider than 3 um
M1_ENC_MCON = 0.03            # m1.4
M1_ENC_MCON_1D = 0.06         # m1.5
M1_AREA = 0.083               # m1.6
VIA_W = 0.15                  # via.1a
VIA_SP = 0.17                 # via.2
M1_ENC_VIA = 0.055            # via.4a
M1_ENC_VIA_1D = 0.085         # via.5a

# ---------------------------------------------------------------- met2, via2
M2_W = 0.14                   # m2.1
M2_SP = 0.14                  # m2.2
M2_WIDE_SP = 0.28             # m2.3ab
M2_ENC_VIA = 0.055            # m2.4
M2_ENC_VIA_1D = 0.085         # m2.5
M2_AREA = 0.0676              # m2.6
VIA2_W = 0.2                  # via2.1a
VIA2_SP = 0.2                 # via2.2
M2_ENC_VIA2 = 0.04            # via2.4
M2_ENC_VIA2_1D = 0.085        # via2.5

# ---------------------------------------------------------------- met3, via3
M3_W = 0.3                    # m3.1
M3_SP = 0.3                   # m3.2
M3_WIDE_SP = 0.4              # m3.3cd
M3_ENC_VIA2 = 0.065           # m3.4
M3_AREA = 0.24                # m3.6
VIA3_W = 0.2                  # via3.1
VIA3_SP = 0.2                 # via3.2
M3_ENC_VIA3 = 0.06            # via3.4
M3_ENC_VIA3_1D = 0.09         # via3.5

# ---------------------------------------------------------------- met4
M4_W = 0.3                    # m4.1
M4_SP = 0.3                   # m4.2
M4_WIDE_SP = 0.4              # m4.5ab
M4_ENC_VIA3 = 0.065           # m4.3
M4_AREA = 0.24                # m4.4a

# ---------------------------------------------------------------- MIM capacitor (capm)
CAPM_W = 1.0                  # capm.1
CAPM_SP = 0.84                # capm.2a
CAPM_BOT_SP = 1.2             # capm.2b / capm.2b_a: bottom plate to other met3
M3_ENC_CAPM = 0.14            # capm.3
CAPM_ENC_VIA3 = 0.14          # capm.4
CAPM_SP_VIA3 = 0.14           # capm.5
CAPM_SP_M3 = 0.5              # capm.11 (KLayout deck value)
CAPM_SP_M3_MAGIC = 1.34       # capm.11 as Magic checks it: capm to unrelated met3
CAPM_SP_VIA2 = 0.14           # capm.8 (Magic: 0.10 + via2.4)

# ---------------------------------------------------------------- latch-up
LU_TAP_DIST = 15.0            # LU.2 / LU.3: diff to a contacted tap of the other type

# ---------------------------------------------------------------- res_xhigh_po (poly resistor)
# Where each value is stated: "kit rules" = the kit's periphery design rules (rule name as
# there); "Magic" = the kit's Magic tech file `sky130A.tech` (cifinput / drc sections); "mr" =
# the kit's KLayout deck `sky130A_mr.drc`. Magic reads a res_xhigh_po where poly, urpm, the
# poly-resistor id and npc overlap (its `uhrpoly`); poly in urpm outside the id, grown 0.08 um
# back into it, is the resistor's contact head (its `xpc`); the extracted l is the length of
# the id shape, the model name comes from the width (one of RES_W_BINS).
RES_W_BINS = (0.35, 0.69, 1.41, 2.85, 5.73)   # kit rules rpm.1b-1f (Magic: res_xhigh_po_<w> bins)
RES_SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}   # kit rules rpm.1g-1k: licons per head
RES_LICON_W = 0.19            # licon.1b (kit rules): slot width inside a precision resistor
RES_LICON_L = 2.0             # licon.1c (kit rules): slot length
RES_LICON_SP = 0.52           # Magic (cifoutput CONT `slots 80 190 520`): slot spacing, >= licon.2b 0.35;
                              # it gives exactly the rpm.1g-1k counts in each binned width
RES_POLY_ENC_LICON = 0.08     # licon.8a (kit rules) and Magic's slot border (80)
RES_HEAD_L = 2.16             # Magic drc `extend xpc ... 2160` (licon.1c + li.5): contact head
                              # length past the resistor body (slot + 2 x 0.08)
RES_SP = 0.48                 # poly.9 (kit rules): poly resistor to poly, also between strips
                              # (Magic and mr check only 0.21, poly.2, between two resistors)
RES_SP_MAGIC = 0.21           # Magic drc "Distance between precision resistors" (poly.2)
RES_POLY_W = 0.33             # poly.3 (kit rules): min poly resistor width
URPM_ENC_RES = 0.2            # rpm.3 (kit rules, urpm as rpm): urpm enclosure of the resistor poly
URPM_W = 1.27                 # urpm.1a (mr): min urpm width
URPM_SP = 0.84                # urpm.2 (mr): min urpm spacing
PSDM_ENC_RES = 0.11           # rpm.4 (kit rules; Magic cifoutput PSDM grows uhrpoly by 0.11)
NPC_ENC_RES = 0.095           # rpm.5 (kit rules; Magic cifoutput NPC grows uhrpoly by 0.095)
URPM_SP_NSDM = 0.2            # rpm.6 (kit rules): urpm to nsdm
URPM_SP_POLY = 0.2            # rpm.7 (kit rules): urpm to other poly
RES_SP_NDIFF = 0.525          # Magic drc (rpm.3 + rpm.6 + nsd.5a): resistor poly to n+ diff
RES_SP_DIFF = 0.48            # poly.9 (kit rules): resistor poly to diff or tap

# ---------------------------------------------------------------- thick oxide (g5v0d10v5)
# Magic extracts nfet/pfet_g5v0d10v5 where hvi covers the gate; without hvi the same drawing
# is the 1.8 V device. Values: kit rules (hvi.*, hvdifftap.*, hvpoly.*, hv.poly.*, hvntm.*)
# and the Magic tech file where it checks a larger value.
HVI_W = 0.6                   # hvi.1 (kit rules, mr)
HVI_SP = 0.7                  # hvi.2a (kit rules, mr)
HVI_SP_NWELL = 0.7            # hvi.5 (kit rules; Magic full "HVI to HVI or LV nwell")
HVI_ENC_DIFFTAP = 0.18        # hvdifftap.22 (kit rules): hvi enclosure of diff or tap
HVI_SP_DIFFTAP = 0.18         # hvdifftap.23 (kit rules): hvi to diff/tap outside it
HV_DIFF_W = 0.29              # hvdifftap.14 (kit rules; Magic "MV Diffusion width")
HV_DIFF_SP = 0.30             # hvdifftap.15a (kit rules; Magic "MV Diffusion spacing")
HV_NDIFF_SP_PTAP = 0.37       # hvdifftap.15b (kit rules; Magic "MV ... spacing < 0.37")
HV_NWELL_ENC_PDIFF = 0.33     # hvdifftap.17 (kit rules; Magic "N-well overlap of P-Diffusion" MV)
HV_NWELL_SP_NDIFF = 0.43      # hvdifftap.18 / .24 (kit rules)
HV_NWELL_ENC_NTAP = 0.33      # hvdifftap.19 (kit rules; Magic "N-well overlap of MV N-tap")
HV_NWELL_SP_PTAP = 0.43       # hvdifftap.20 (kit rules)
HV_PDIFF_SP_PTAP = 0.76       # Magic drc "MV Diffusion in N-well to P-tap" (diff/tap.20 + .17,19)
HV_DIFF_SP_LVNWELL = 0.825    # Magic drc full "MV diffusion to LV nwell" (hvi.5 + nsd/psd.5)
HV_L_MIN = 0.5                # hvpoly.13 (kit rules; Magic "MV NMOS/PMOS minimum length")
HV_W_MIN = 0.42               # the kit's g5v0d10v5 model bins start at W = 0.415 um (spice models)
HV_POLY_EXT_GATE = 0.16       # hv.poly.6a (kit rules): poly past an hv gate
HV_POLY_SP_DIFF = 0.30        # hv.poly.2 (kit rules): hv poly on field to diff
HV_POLY_SP_NWELL = 0.55       # hv.poly.3 (kit rules): hv poly on field to n-well
HV_NWELL_ENC_POLY = 0.30      # hv.poly.4 (kit rules): n-well enclosure of hv poly on field
HVNTM_W = 0.7                 # hvntm.1 (kit rules; Magic full "Width of HVNTM")
HVNTM_SP = 0.7                # hvntm.2 (kit rules; Magic full "HVNTM spacing")
HVNTM_ENC_NDIFF = 0.185       # hvntm.3 (kit rules): hvntm enclosure of n+ diff in hvi
HVNTM_SP_PTAP = 0.185         # hvntm.6a (kit rules): hvntm to p+ tap

# ================================================================ choices (ours)
# Each choice keeps at least the kit rule it is named after.
SD_W = 0.29                   # choice: source/drain strip width (licon.11 x2 + licon.1 = 0.28)
M1_SD_W = 0.26                # choice: met1 on a source/drain strip (via.1a + 2 x via.4a)
TAP_W = 0.41                  # choice: tap strip width (licon.1 + 2 x licon.7)
TAP_GAP = 0.40                # choice: tap strip to row diff (>= difftap.3), < PWELL_MERGE_MAX
PWELL_MERGE_MAX = 1.1         # Magic GDS input: diff-to-tap gap its pwell still bridges
GATEBAR_GAP = 0.22            # choice: gate bar poly to diff (>= poly.4; contact >= licon.9)
GATEBAR_H = 0.35              # choice: gate bar poly height (licon.1 + 2 x licon.8a = 0.33)
BUS_H = 1.0                   # choice: met1 source bus height (EM: ~1 mA per um of met1)
TRACK_H = 0.40                # choice: met2 gate-zone track height
TRACK_SP = 0.40               # choice: met2 track spacing (>= m2.2)
JUMPER_W = 0.26               # choice: met1 jumper width (carries via1 with via.4a)
COL_GAP = 1.0                 # choice: gap between device columns
GUARD_W = 0.60                # choice: guard ring tap width (contacted, licon.7 both sides)
GUARD_GAP = 1.0               # choice: guard ring to the nearest well or tap
CAP_UNIT_SP = 1.2             # choice: capm to capm inside one array (>= capm.2a)
CAP_ARRAY_SP = 3.0            # choice: bottom plate to bottom plate of two arrays (>= capm.2b)
CAP_VIA3_PITCH = 2.0          # choice: via3 pitch in a MIM unit (top plate contacts)
CAP_CONN_SP = 2.0             # choice: other met3 to a bottom plate (>= capm.2b, Magic capm.11)
BRANCH_W = 2.0                # choice: met3 branch width (< 3 um: not "wide" metal)
TRUNK_W = 4.0                 # choice: met4 trunk width in the routing channel
TRUNK_SP = 1.5                # choice: trunk to trunk (>= m4.5ab)
WIDE_SP = 1.0                 # choice: spacing used between unrelated wide metals
HV_GATEBAR_GAP = 0.30         # choice: hv gate bar poly to diff (= hv.poly.2; contact >= licon.14)
HV_TAP_GAP = 0.40             # choice: hv tap strip to row diff (>= hvdifftap.15b, and hvntm
                              # 0.185 past the diff keeps hvntm.6a to the p-tap)
HV_TAP_REACH = 0.10           # choice: tap strip past the row diffs at both ends (measured: a tap
                              # cut to the rows' length leaves an li notch below li.1, both decks)
RES_M1_W = 0.26               # choice: met1 of a resistor head, at least this wide (via.1a + 2 x via.4a)
