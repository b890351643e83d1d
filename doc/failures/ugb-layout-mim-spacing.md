# ugb layout: m3 too close to the MIM capacitors

The first DRC run reported capm.2b_a in the KLayout deck (1.2 um from a MIM's bottom plate to other m3) and capm.11 in Magic's rules (1.34 um from a MIM to unrelated m3). The via stack and the riser of `nxf` stood 0.55 um above the plate of `XCF1`. With that mended, Magic reported capm.11 under the three top-plate straps of the output array, where the vss strap ended 1.2 um below the array's MIM.

`XCF1` now sits 1.1 um lower, on the vss strap, which leaves 1.65 um to the channel above it. The vss strap ends 1.7 um below the output array, and the bar that joins the array's bottom plates was lowered to meet it. Both decks pass.

Runs: `signoff run signoff/ugb.toml --only drc,lvs,pex`, working tree of 2026-12-21.
