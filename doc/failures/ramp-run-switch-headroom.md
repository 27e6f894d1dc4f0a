# Ramp flattening at the slow corner

At ss, 0 C and 0.8 V the ramp bent over near 0.3 V and never reached the ceiling threshold (about 0.4 V), so CEIL stayed low. The RUN switch between the mirror output and the capacitor was a single NMOS, whose gate drive fell to 0.5 V minus the body effect as the ramp rose.

The RUN switch is now a transmission gate. The ramp then passes 0.45 V at that corner, and CEIL rises 6.4 us after RUN.
