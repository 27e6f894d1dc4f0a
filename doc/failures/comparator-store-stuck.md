# Offset storage stuck at the first storage

The first storage put the store on the gate of the output-side sink (XM4) and closed the loop from x2 through a switch. From power-up the store sat at 0 V, so XM4 sank almost nothing. The current of XM2 then had nowhere to go, d2 rose to the tail, the tail's current moved into XM1, which exceeded XM3, and d1 rose as well. Both cascodes cut off, the mirror carried no current, and x2 had nothing to charge the store with. At tt the store crept up by a few mV per us and the comparator never tripped.

Splitting the sink, with a fixed part on the bias above the tail's excess over XM3, cured it. The store was then moved to the mirror's gate (XM8) for the reason in the next note, and there the problem cannot arise, because XM8 is a diode while the store switch is closed.
