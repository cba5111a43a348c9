Unequal wiring on the PGA inputs and outputs
============================================

The first clean layout of ``lv_pga`` loaded GP with 28.42 fF and GN with
29.67 fF, with 12.27 fF between the two, in ``signoff extract
signoff/lv_pga.toml lv_pga`` (capacitance only, no corner, 2026-12-20).
At about 0.036 degrees per femtofarad on a gate node, the 1.25 fF step
alone moves the quadrature by 0.05 degrees, and GP and GN must carry equal
capacitance. The outputs were unequal as well, 144.07 fF on OUTP against
139.44 fF on OUTN, of which 17.69 fF and 6.49 fF went to VSSI.

There were three causes. The GN spine ran 0.45 um from the VSSI spine,
while GP had no neighbour on met4. In every row the bottom-strip OUTP
track lay next to VSSI, and the VSSI spine flanked OUTP only. The two
lines of each GP/GN channel were 0.18 um apart over the whole array.

The fixes were as follows.

- The VSSI spine moved 1.65 um clear of GN, and a second VSSI spine now
  flanks OUTN as the first flanks OUTP.
- Odd rows exchange the OUTP and OUTN tracks over both strips.
- The lines of each channel lie over the upper row's A heads and the lower
  row's B heads, 0.84 um apart, and are 0.26 um wide.

The same command then gave 24.13 fF on GP and 24.05 fF on GN, with
7.63 fF between them, and 144.76 fF on OUTP against 144.10 fF on OUTN.
