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

Sizes come from the sizing code (`covast/sizing/ladder.py`), which writes
`cells/ladder21/sizing.json`. The schematic and the layout script both follow
that file; a test holds them equal.
