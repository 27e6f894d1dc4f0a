# READY never rising at the typical corner

The first settling delay in iref reset its capacitor with an NMOS driven straight from the start node. At tt, 0.9 V, the keeper (two 0.42/10 PMOS in series, about 40 nA) and the stack on the core gates balanced with start at 0.42 V. That held the reset half on, so settled stayed near 0, READY stayed low and the keeper never turned off. The injectors stayed partly on and the cores ended at 59 and 135 nA.

The keeper is now three 0.42/20 devices in series (7 to 70 nA over the corners), so the stack pulls start below 0.1 V once both cores run. The settling delay is now started by an inverter on start, so a start level near mid-rail can no longer hold it half reset.
