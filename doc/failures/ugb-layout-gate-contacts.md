# ugb layout: gate contacts of the L = 0.2 output nmos

The first drawing placed every transistor with its gate contacts on one side of the diffusion and ran the drains and sources out on the other. The kit's generator draws every length in the cell that way except L = 0.2 um, where the contact heads of two neighbouring fingers do not fit side by side. There it puts the heads of alternate fingers above and below the diffusion, and the device comes out 0.31 um taller. The m1 columns of `XM27` and `XM28` ran through the heads on their side, and the match reported `out` shorted to `vss`.

The output nmos then took `gn` on m1 bars over the heads on both sides, with their sources and drains on two m2 tracks over the diffusion. `XM27` was at first a cell of its own, one finger between the two halves of `XM28`. A single finger has no neighbour, so the generator drew it the ordinary way with its diffusion 0.31 um lower, and the lower bar touched both of its stripes. The second match found `gn` merged into `vss`.

`XM27` is now the first finger of the second half (11 fingers, its drain alone on the first stripe). It keeps the middle of the 21 units and the same geometry as `XM28`, the match is clean and both DRC decks pass.

Runs: `make build/gds/ugb.gds`, then `signoff extract signoff/ugb.toml -D reduced= --out build/signoff/ugb.extract --to build/extracted/magic ugb`, working tree of 2026-12-21.
