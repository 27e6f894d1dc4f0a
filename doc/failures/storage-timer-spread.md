# Offset storage cut short in a mismatch sample

In the first whole run with offset storage, sample 23 of the 30 mismatch samples of the dnl testbench at the slow corner gave steps from -67 to 218 ns (DNL 1.65 LSB), where the other samples gave 0.2 to 0.58 LSB. A rerun of that sample's deck with the comparator's inner nodes saved showed its storage timer tripping 14.9 us into each 15 us PHASE high, so the store was connected for about 0.1 us and each pulse carried part of the previous cycle's state.

The timer is a 1/20 copy of the comparator's bias charging a MIM capacitor to an inverter's trip. It was sized on the offset bench, whose 30 samples put the trip at 9.4 to 11.5 us, but that bench feeds the comparator from an ideal 100 nA. In the timer, IB_CMP from the reference is 78.6 nA at slow (startup bench), which alone moves the nominal trip from 10.2 to about 13 us and leaves 2 us for storage, and the mismatch of the reference and the copies takes a die to 14.9 us. A timer scaled for the real bias at slow would trip near 6.8 us at tt and lengthen the storage burst there by 2 us, about 0.24 uA, and the supply figure, 1.81 uA at tt and 0.8 V, leaves no room for it. The mend needs a timer whose spread over the corners is smaller than the bias's, or a cheaper burst, and stays open.

The closed loop shows the same shortfall without mismatch. At slow and 60 mV its widths came out about 116 ns longer than the trim bench's for the same trimmed die (630 ns against 514 ns at code 0), while tt agreed, and zcs_current reached 2.16 mA. A rerun at the default reltol gave the same widths. The loop holds PHASE low for the real 25 us, against 4.5 us in the width benches, so the store has longer to drift before the roughly 2 us of storage that slow leaves, and the width benches are optimistic there.
