# Latch undecided at the slow corner

With an evaluation window of about 8 ns, the StrongARM in zcs_latch did not resolve a 3 mV input at ss, 0.8 V and 0 C. Both outputs sank together to about 0.55 V, where the cross-coupled NMOS work in weak inversion, and the difference grew with a time constant near 5 ns. When the window closed the precharge returned both outputs high and the set-reset latch kept its old state.

The window is now ended by an inverter with a 0.42/20 PMOS, which stretches it most where the devices are slowest: 17 ns at ff, 33 ns at tt and 120 ns at ss, 0.8 V. The 3 mV cases now resolve at all three corners.
