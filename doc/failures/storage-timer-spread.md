# Offset storage cut short in a mismatch sample

In the first whole run with offset storage, sample 23 of the 30 mismatch samples of the dnl testbench at the slow corner gave steps from -67 to 218 ns (DNL 1.65 LSB), where the other samples gave 0.2 to 0.58 LSB. A rerun of that sample's deck with the comparator's inner nodes saved showed its storage timer tripping 14.9 us into each 15 us PHASE high, so the store was connected for about 0.1 us and each pulse carried part of the previous cycle's state.

The timer is a 1/20 copy of the comparator's bias charging a MIM capacitor to an inverter's trip. The offset bench, whose 30 samples put the trip at 9.4 to 11.5 us, feeds the comparator from an ideal 100 nA, so it leaves out the spread of IB_CMP from the reference and its copy. Starting the timer earlier would lengthen the storage burst in every cycle, and the supply figure, 1.81 uA at tt and 0.8 V, leaves no room for it. The mend needs a timer whose spread does not follow the bias, or a cheaper burst, and stays open.
