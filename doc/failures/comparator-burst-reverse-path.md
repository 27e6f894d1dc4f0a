# Burst sources sharing one switched rail

The first burst bias put one PMOS switch between VDD and a rail that fed the sources of all four burst devices. Between pulses the switch leaked enough at the fast corner to half-bias the rail. When the rail was pulled low instead, the second stage's burst device conducted backwards from its high drain into the rail, and the comparator drew 1.5 uA at idle.

Each burst device now has its own PMOS switch on its drain. With the switch off, the drain floats up to VDD and the device carries nothing, and there is no path from one branch into another.
