# Node report test fixtures

Hand-written netlists in the form that `signoff extract` writes with `parasitics = "rc"`, for `tests/test_nodes.py`. Each node's sums by hand stand in a comment above its lines.

- `opamp.spice`: the six nodes TAIL, G6, G7, LOAD, CZ and OUT. TAIL is in three pieces and G6 in two, named `NET__PLACE`, with 7 fF between two pieces of TAIL that the report leaves out. Ground capacitors go to VSS, `untied_substrate` and `0`. The values use the suffixes f, F, a, p, n, u and m, an exponent, and a trailing F for farads, and one line ends in Magic's `$ **FLOATING` comment.
- `opamp_no_cz.spice`: the same nodes but CZ, which has no capacitor.
- `opamp_garbled.spice`: a capacitor on line 7 with a decimal comma, `5,2f`.
