# VTH kicked at the start of storage

In the loop testbench at slow and 60 mV, on the second of three fixed-seed mismatch samples, VTH went from 22 mV to 1.84 V within 10 ns, 11.6 us into a PHASE high, and stayed there for the rest of the run (651.58 us, the loop deck of that sample rerun with the comparator of 5aca8b9). With the inductor at 80 uH at tt, VTH stepped to -1.93 V at the point of a PHASE high where the storage timer trips at tt, and the run then crawled past the testbench's 30 minutes (Design review of the timer's architecture, third review, case 22). Both are false solutions of the kind described in "False solutions under KLU", now without KLU, and both start where storage does.

Two things move VTH there, about 90 ns apart. When the timer trips, the input switch moves XM1's gate from the ramp, held at 0 V by its reset, onto VTH, and the charge that the gate takes pulls VTH down. When hold rises, the burst raises the pair's tail by about 0.12 V, and the step couples through the gates of XM1 and XM2 into VTH. VTH carries only about 0.1 pF of its own behind R_L's 0.89 MOhm (from its recovery time), so each event moves it by several mV within a few ns. The edge on the input switch's gate adds under 2 mV.

| Run (mismatch seed 2 at slow, TRIM 2, comparator of 5aca8b9) | VTH before | Dip at the store rise | Peak after hold rises |
|---|---|---|---|
| pulse run with the width testbenches' solver settings | 22.18 mV | 15.91 mV | 28.71 mV |
| same instant on a 0.5 ns grid at reltol 1e-4 | 22.18 mV | 16.06 mV, 4.7 ns after | 28.57 mV, 18 ns after |

VTH was back within 0.1 mV of its level 300 ns after hold rose. At tt the same pulse run moved VTH from 25.98 mV to 19.46 mV and then to 44.96 mV. These pulse runs are the dnl testbench's deck with VTH and the comparator's nodes saved and the timer instance placed before the gate driver, as in the loop deck, so that the seed draws the loop's die. So on silicon the kick is a few mV that settles in a few hundred ns, long before the decision. Only the solver turns it into a rail-to-rail jump.

The comparator now has 1 pF (MIM) from VTH to VSS. The same pulse runs move VTH by -0.55 and +0.34 mV at slow and by -0.60 and +1.56 mV at tt. R_L and the capacitor settle VTH with a time constant of about 1 us, so a code step 0.5 us into PHASE high has settled long before storage starts. The width testbenches needed no change to the breakpoint guard, since their steps were already about 1 ns there.

On the new comparator, the loop testbench at slow and 60 mV ran the nominal die and all three mismatch samples with VTH between 0 and 84 mV: 9 cycles to settle and 0.86 to 1.12 mA at turn-off (`signoff sim` of the loop at slow, `--samples 3 --at vteg=0.06`, on a configuration copy that gives the loop rows three samples, commit 398f83e, 1883 s of CPU for the four runs). The loop deck with an 80 uH inductor at tt settled in 8 cycles at 1.07 mA and took 337 s of CPU, VTH staying between 0 and 96 mV.

The offset row gains from the capacitor too, since it also takes the kickback of the crossing, see "Offset testbench with an ideal timer current".
