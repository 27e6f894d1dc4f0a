# Search logic never reset in the loop

In the first d_cosim run of zcs_search, CODE stayed unknown for the whole run although RST_N was low from time zero. Icarus saw RST_N already low when the simulation started, so the `negedge RST_N` of the asynchronous reset never fired.

The loop testbench now holds RST_N high for the first 100 ns, then follows READY through a digital OR. The search then starts at code 8 and skips its first PHASE edge as intended.
