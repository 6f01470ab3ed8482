# Deliberate fault planted in a copy of the specification: sf named as the kit header comment says, not by what the devices do.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "name corners by what the devices do"
edits:
  - old: "    sf: {nfet: slow, pfet: fast, section: fs}\n"
    new: "    sf: {nfet: fast, pfet: slow, section: sf}\n"
