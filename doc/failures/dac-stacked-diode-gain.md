# Code step lost with the stacked bias diode

When N0 became three composites of two series by two parallel devices and the bias diode became eight strings of two series devices, the dnl testbench at tt gave 505.4 ns at code 0, as before, but 2418.4 ns at code 15 against 2505 ns. The mean step fell from 133 to 127.5 ns. Code 0 held because N0's composites have the same series form as the diode they copy. The binary units are still single W/L = 1/10 um devices, and at the same gate voltage the kit's model gives such a device about 4% less current than two parallel strings of two in series (W/L = 2/20 um), which it is meant to equal.

The production trim takes up the scale (it picks TRIM 8 at tt in place of 7), but not the changed ratio of N0 to the step. After trim at tt and 0.8 V, code 0 comes out 4.9% long on the extracted DAC, within the 10% limit.

Composite F was then narrowed from 0.89 to 0.76 um, which brings N0, measured as VTH at code 0 over the VTH step at tt from 40 nA (`benches/scale_blocks.sp`), back to 2.91 units (3.03 at 0.89 um, 2.92 at 0.77 um, 2.89 at 0.74 um). The smaller step is a change of scale, which the trim takes up.

With the offset storage the comparator's delay at tt fell from about 114 to about 87 ns (101 ns of width beyond the ramp at TRIM 7), so code 0 came out 3 to 4% short at tt and fast after trim. N0 is now (500 - 101) / 133.3 = 2.99 units, with composite F at 0.85 um, and the trim procedure's N0 follows.
