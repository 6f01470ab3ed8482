# The 2:1 ladder cell (`ladder21`), small form

The ladder balances the middle node of the two stacked 1.2 V domains
(statement of work, Milestone 1: "a reconfigurable 2:1 ladder that balances the
middle node"). This small form is not yet reconfigurable; it is the first cell to
go through the whole sign-off spine.

## Terminals (port order, fixed)

| # | port | domain | meaning |
|---|------|--------|---------|
| 1 | VTOP | - | top of the stack (2.4 V with direct connection) |
| 2 | VMID | - | middle node: ground of the upper domain, supply of the lower |
| 3 | VSS  | - | bottom of the stack, substrate |
| 4 | P1U  | upper (VMID..VTOP) | phase 1, active high |
| 5 | P2U  | upper (VMID..VTOP) | phase 2, active high |
| 6 | P1L  | lower (VSS..VMID) | phase 1, active high |
| 7 | P2L  | lower (VSS..VMID) | phase 2, active high |

P1 and P2 do not overlap (dead time between them). Level shifting comes later:
the bench drives each domain's phases from sources referenced to that domain.

## Circuit

Two flying capacitors, A and B, work in antiphase (interleaved), so the middle
node receives charge in both phases.

| device | kind | drain | gate | source | body | on in |
|--------|------|-------|------|--------|------|-------|
| S1A | pfet_01v8 | TA | G1UB | VTOP | VTOP | P1 |
| S1B | pfet_01v8 | TB | G2UB | VTOP | VTOP | P2 |
| S3A | nfet_01v8 (deep n-well, p-well at VMID) | TA | G2U | VMID | VMID | P2 |
| S3B | nfet_01v8 (deep n-well, p-well at VMID) | TB | G1U | VMID | VMID | P1 |
| S2A | pfet_01v8 | BA | G1LB | VMID | VMID | P1 |
| S2B | pfet_01v8 | BB | G2LB | VMID | VMID | P2 |
| S4A | nfet_01v8 | BA | G2L | VSS | VSS | P2 |
| S4B | nfet_01v8 | BB | G1L | VSS | VSS | P1 |

- CFA between TA (top plate) and BA; CFB between TB and BB: cap_mim_m3_1 unit arrays.
- CDU between VTOP and VMID, CDL between VMID and VSS: domain decoupling, cap_mim_m3_1.
- Drivers: each phase input goes through two inverters in its own domain:
  P1U -> G1UB -> G1U, P2U -> G2UB -> G2U (supply VTOP, ground VMID; their nMOS sit
  in the deep n-well with the p-well at VMID), P1L -> G1LB -> G1L,
  P2L -> G2LB -> G2L (supply VMID, ground VSS).

Why the deep n-well: S3 and the upper drivers' nMOS have their source at VMID
(1.2 V). With the body on the substrate (VSS) their drain-to-body junction would see
up to 2.4 V, more than a 1.8 V device may see, and the body effect would weaken
them. In the isolated p-well the body sits at VMID and no terminal pair of any
1.8 V device spans more than one domain.

Sizes come from the sizing code (`covast/sizing/ladder21.py`), which writes
`cells/ladder21/sizing.json`. The schematic and the layout script both follow
that file; a test holds them equal.

## Bench conditions

The specification file's cell section holds them: VTOP held at 2.4 V by an ideal
source (direct connection), two 200 uA loads with the imbalance cases 0, +-10 % and
+-30 % ("x% imbalance means one load at 200 uA and the other at (1-x)*200 uA, each way
round"), 1 nF of decoupling across each load domain (a bench element standing for a
microcontroller domain's own decoupling; a well-decoupled middle node is the worst
case for the ladder's mean deviation), phases at the sizing's switching frequency with
its dead time. The schematic runs at the CI corners; the extracted view runs each
corner on the netlist extracted at the RC corner the specification pairs with it (ss
with hrhc, ff with lrlc, the others nominal).

## Design record

Each attempt, its figures and the run that made them. Figures in mV are the middle
node's deviation from VTOP/2 (dev_mid); the gate holds |dev_mid| within the ladder's
share (20 mV, a derived budget of the 1.1-1.3 V window, not a specification limit) and
each domain within 1.1-1.3 V.

Attempt 1 (sizing code as committed in 8bb57f0, unchanged since): f_sw 10 MHz, dead
time 2 ns, flying capacitors 2 x 40 units of 25 x 25 um (101.2 pF in all), pFET
switches 70 um (14 x 5 um), nFET switches 20 um (4 x 5 um), decoupling 2 x 4 units,
drivers of two inverters per phase and domain. Predicted R_out 281.9 ohm at fs_m40,
deviation 16.9 mV at 30 % imbalance (closed form, infinite middle-node decoupling;
`python -m covast.sizing.ladder21` at 8bb57f0, cells/ladder21/sizing_report.md).

- Schematic, CI corners, bench without load decoupling (`python -m covast.sim.run
  --cell ladder21 --view sch --corners ci`, work tree of 4583755): worst |dev_mid|
  11.08 mV (ss_m40, +-30 %), ripple up to 17.0 mV half peak-to-peak (over the 15 mV
  ripple share; ripple is a stretch row), domains 1.168-1.232 V. The small middle-node
  capacitance shares the charge packets and lowers the mean deviation, which is why the
  bench now carries each domain's own decoupling.
- Schematic with 1 nF per load domain, CI corners (work tree of 51f04b5): worst
  |dev_mid| 15.59 mV (ss_m40), ripple 0.38 mV, domains 1.184-1.216 V, ladder
  efficiency at 10 % imbalance 0.969 at worst (ff_125). Release set (15 corners, same
  bench, `--corners release`): worst |dev_mid| 15.88 mV at fs_m40 (the sizing's worst
  corner), all 75 runs inside the window.
- Sign-off (`make signoff JOBS=3` at 7f0ef0f; the committed datasheet
  cells/ladder21/datasheet.md holds every figure and run): extracted view (C only, MIM
  plate overlap removed, corner-RC pairs) worst |dev_mid| 17.89 mV (ss_m40 on hrhc),
  domains 1.182-1.218 V, ladder efficiency 0.935 at 10 % and 0.927 at 30 % imbalance at
  worst (ss_125 on hrhc); schematic view as above. At zero imbalance the extracted middle
  node sits low by 1.67 mV (ff_m40 and ff_125 on lrlc), 2.01 mV (tt_27, nominal) and
  2.61-2.65 mV (ss_m40, ss_125 on hrhc), where the schematic sits at 0.00 mV (same run,
  the datasheet's per-run table): the flying capacitors' bottom plates (met3 over
  substrate, about 0.4 pF each) are charged from VMID every cycle. The release set on the extracted view
  (`make pex CORNERS=release`, work tree of 34ad845, outside CI) also passes: worst
  |dev_mid| 17.89 mV.
- The planted fault "one flying capacitor halved" (CFA at 20 units) gives 20.32 mV at
  ss_m40 on the schematic: out of the 20 mV share, so the specification gate fails it.
  It is caught by 0.32 mV at one corner: the design keeps the sizing code's 15 % margin
  and was not made weaker for the fault's sake.

Layout (`make signoff JOBS=3` at 7f0ef0f, the committed datasheet's gate table):
361.6 x 210.8 um (0.076 mm2, 72 % of it MIM); both DRC decks report 0; LVS matches
with the schematic's port order.
