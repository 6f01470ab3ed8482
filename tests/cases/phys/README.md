# Physical sign-off test cases

Inputs written for the layout, DRC and guard-ring tests (tests/test_layout.py,
tests/test_drc.py, tests/test_ring.py).

| file | what it is |
|------|------------|
| sizing_odd.json | a sizing unlike the real one: odd finger counts, short fingers, L above minimum, cap counts that leave a short last row |
| sizing_small.json | the smallest plausible sizing: 0.42 um inverters, one-finger switch, tiny MIM units, one decoupling unit |
| magic_clean.txt, magic_errors.txt | Magic DRC output with the gate's sentinels: 0 errors; 2 rules |
| magic_no_end.txt | a Magic run that aborted after counting (no end sentinel) |
| magic_no_count.txt | a Magic run that aborted before counting |
| klayout_clean.lyrdb.xml | KLayout report database, no item, front-end and back-end categories present |
| klayout_three.lyrdb.xml | three items in two categories |
| klayout_nofeol.lyrdb.xml | a report from a run without the front-end section |
| klayout_truncated.lyrdb.xml | klayout_three.lyrdb.xml cut at two thirds |
| klayout_othercell.lyrdb.xml | a clean report for another top cell |
