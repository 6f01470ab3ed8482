# Binding rows of the specification once met, and rows shown out of reach.
#
# met: one entry per binding row once a sign-off run meets it:
#   - row: <1..6>
#     figure: <the measured figure, inside the row's limit>
#     unit: <the row's unit>
#     run: {command: "<command that measured it>", commit: "<commit>"}
# A row recorded here fails CI when a later run misses it or gives no figure for it
# (python -m covast.unmet --check-met <measured figures json>).
#
# out_of_reach: a row that analysis and recorded attempts show out of reach. It stays
# printed as unmet with its best figure; a release may stand with it only when it has
# three recorded attempts, and the release notes must name it.
#   - row: <1..6>
#     analysis: "<why it is out of reach>"
#     attempts:
#       - {figure: <figure>, run: {command: "...", commit: "..."}}
#
# No binding row is met yet.
met: []
out_of_reach: []
