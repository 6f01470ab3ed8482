# Physical sign-off test cases

Inputs written for the layout, DRC and guard-ring tests (tests/test_layout.py,
tests/test_drc.py, tests/test_ring.py).

| file | what it is |
|------|------------|
| sizing_odd.json | a sizing unlike the real one: odd finger counts, short fingers, L above minimum, cap counts that leave a short last row |
| sizing_small.json | the smallest plausible sizing: 0.42 um inverters, one-finger switch, tiny MIM units, one decoupling unit |
| magic_clean.txt, magic_errors.txt | Magic DRC output with the gate's sentinels: 0 errors; 2 rules, 3 errors with their boxes |
| magic_no_end.txt | a Magic run that aborted after counting (no end sentinel) |
| magic_no_count.txt | a Magic run that aborted before counting |
| magic_no_read_end.txt | a Magic run whose GDS read did not reach its closing sentinel |
| magic_read_eof.txt | Magic's output on a GDS cut at 300000 bytes: read errors ("Unexpected EOF"), then 0 errors counted |
| magic_box_repeated.txt | Magic's output on the met2 spacing-cut copy: one rule, 3 boxes (one inside another), total 2 |
| magic_pieces.txt | Magic's output on a met1 spacing cut beside the guard ring: 16 abutting pieces, total 2 |
| magic_five_rules.txt | Magic's output on the primitives just outside their rules: 5 rules, total 10 (4 pieces meeting at corners) |
| magic_count_disagree.txt | total 2 but 3 separate error areas listed for the rule |
| magic_boxes_short.txt | a rule whose box lines are fewer than its count |
| klayout_clean.lyrdb.xml | KLayout report database, no item, front-end, back-end and off-grid categories present |
| klayout_full_clean.lyrdb.xml | the deck's report on the clean ladder21: every category of its three sections, no item |
| klayout_one_feol/beol/offgrid.lyrdb.xml | the full clean report with one item in poly.2, m3.2 or m2_OFFGRID |
| klayout_nooffgrid.lyrdb.xml | the full clean report without the off-grid section's categories |
| klayout_three.lyrdb.xml | three items in two categories |
| klayout_nofeol.lyrdb.xml | a report from a run without the front-end section |
| klayout_truncated.lyrdb.xml | klayout_three.lyrdb.xml cut at two thirds |
| klayout_othercell.lyrdb.xml | a clean report for another top cell |
