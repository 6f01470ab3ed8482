# Deliberate fault planted in a copy of the test fragment tcell.yaml: a condition that mixes value and from.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'conditions.t_en: unknown key ''value'''
edits:
- old: 'key: t_en_s, unit: s,'
  new: 'key: t_en_s, unit: s, value: 1e-6,'
