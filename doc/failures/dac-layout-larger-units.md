# DAC layout with 20 um gate rows

Three faults were found by `signoff run signoff/dac.toml` on the first drawing of the 3/20 um array (working state before commit ed9e794).

- Magic's LU.3: p-diffusion in the middle of the array was more than 15 um from an n-tap, since the two gate rows are now 45 um tall and the well taps were only in the ring. N-tap islands now sit in the M region between the gate rows, in four widened gaps placed symmetrically about the centre column.
- Magic's lvtn.3a and an LVS count of one pfet_01v8: the LVTN box was still drawn 0.8 um from the outer column's centre, inside its 3 um diffusion. It now follows the poly rows.
- LVS merged bit 1 into bit 3: the M region's tracks moved up to 23.1 to 24.9 um, where bit 1's switch drain line (24.4 um) crossed the ub3 track on met1. The bit 1 and bit 0 switch groups now sit above the M region.

The p-select of adjacent columns is drawn 0.3 um past each diffusion so that neighbours merge, since separate boxes 0.35 um apart broke psdm.1.
