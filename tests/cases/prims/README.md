# Primitive test cases

Magic's own output (sentinel lines of the DRC gate's script, `covast.signoff.drc`) on two
of the just-outside cases of tests/test_prims.py, each drawn alone:

- `magic_two_rules_one_edge.txt`: two res_xhigh_po strips 0.205 um apart. Magic lists the
  same edge under two rules ("Distance between precision resistors" and "poly spacing"),
  and `drc list count total` counts it once (1).
- `magic_surround_edges.txt`: a thick-oxide pMOS line with its n-well 0.325 um past the
  n-tap. Magic lists the rule's error as 1-unit edge markers and counts 6; merged into
  connected areas they are 2.

In both the per-rule area count of the gate's parser differs from Magic's total, so the gate
fails without a count (it never passes); tests/test_prims.py holds that.
