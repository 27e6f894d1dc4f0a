# Storage timer that did not trip at the slow corner

The first storage timer charged a MIM capacitor from a 1/20 copy of the comparator's bias and started the burst at an inverter's mid-rail trip. On the offset testbench, with an ideal 100 nA bias, it tripped 9.4 to 11.5 us into PHASE high. With IB_CMP from the reference (78.6 nA at slow), the larger capacitance and the inverter's higher trip at ss and 0 C, it never tripped within the 15 us PHASE high: the capacitor reached 0.39 V at the PHASE fall.

The width testbenches hid this. PHASE stayed high from the supply ramp to the first fall, about 55 us, so the offset was stored once and held for the whole run. Sample 23 of the dnl mismatch run tripped at 14.9 us in every later PHASE high, so its store was overwritten by 0.1 us storages, and a step went negative (-67 ns). In the closed loop, where PHASE is high for only 15 us from the start, nothing was stored at slow, every width came out 116 ns long (630 against 514 ns at code 0), and zcs_current reached 2.16 mA. A pulse run with the loop's power stage, solver settings and 25 us PHASE low gave the bench's 514 ns, so only the first PHASE high differed.

The width testbenches now hold PHASE low until 15 us before their first fall. The timer now trips when the capacitor passes the built-in offset of an unbalanced PMOS pair (about 0.1 V, eight units against one), so its time follows C_T times R_H and no longer the supply or a device threshold: 9.5 us at tt, 13.3 us at slow and 0.8 V, 12.5 us at slow and 1.0 V, and 6.9 us at fast (pulse runs on the trim bench's deck, before the reference's replica outputs), and 9.5 us at tt and 13.5 us at slow in the loop testbench on the present reference. The slow corner's widths are back to 512 ns at code 0. The ratio of 1.4 between slow and tt is the spread of C times R and U_T, and with the timer's own mismatch some dies at slow still trip too late (4 of 30 in the dnl run), so steps_positive stays open.

The third timer takes its current from the ramp mirror, four copies of its output unit on the mirror's gate, and charges a larger MIM capacitor (19.3 um square). The trim holds the ramp current in proportion to C_R, so on a trimmed die the trip no longer follows C times R: 9.5 us at tt with TRIM 7, 11.4 us at slow with TRIM 2 and 8.1 us at fast with TRIM 13 (pulse runs on the loop testbench's deck). The rest of the spread between tt and slow, a ratio of 1.2, comes from the gate of the pair's wide device, which is part of the timer's capacitance and does not follow the MIM capacitor. An untrimmed slow die, at TRIM 7, trips at about 13.8 us, so the dnl testbench now runs the tester's trim first, as the trim and loop testbenches do, and measures the 16 widths on the trimmed die.
