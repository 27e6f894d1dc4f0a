# Search stepping on a stale EARLY

zcs_search used to move CODE at every PHASE rise. pulse_control starts a pulse only on a PHASE fall that finds READY high, so in a cycle without READY the latch is never clocked and EARLY still holds its old value. With RST_N released before READY, every such rise stepped on that stale value. The design review worked the case at slow and 60 mV with four of these cycles read as EARLY, and found that the search then needs about 17 cycles to settle, against the 16 of search_settle. The loop testbench could not show it, because its RST_N follows READY.

zcs_search now has a READY input. A flop samples READY at each PHASE fall, on the same condition as pulse_control, and a PHASE rise steps CODE only after a fall that found READY high. The skipped first edge is kept until the first PHASE rise that finds READY high. With RST_N following READY the trajectory is the same as before: the first pulse runs at code 8, the second one too when READY rose during PHASE high, and the code moves one step a cycle after that.

The search testbench (`make rtl_bench`, rows rtl_bench and rtl_reset) holds READY low for five cycles with EARLY high, both with scripted inputs and in closed loop with the timer model, and checks that CODE stays at 8, that no pulse runs and that the skip is still taken once READY rises.

## Loop run with an early reset

The deck came from `signoff sim signoff/delaytrim.toml loop --corner slow --at vteg=0.06` on commit dc982b3, with the extracted DAC and the tester's TRIM of 2. In a copy outside the repository RST_N was held high for 50 ns, low until 100 ns and then released, instead of following READY. The copy also ran without KLU, which has taken this loop into a false solution at this corner, and VTH stayed between 0 and 84 mV for the whole run. ngspice 45 ran it on one thread in 571 s of CPU, and `delaytrim.loop.analyse` read the record.

| Figure | Value |
|---|---|
| READY rises | 51.9 us, inside the PHASE high from 40 to 55 us |
| CODE after the PHASE rise at 40 us | 8, held |
| CODE after the PHASE rise at 80 us | 8, the skipped edge |
| code in cycles 1 to 20 | 8 8 7 6 5 4 3 2 1 0 1 0 1 0 1 0 1 0 1 0 |
| settle_cycles | 9 |
| iturnoff_ma | 0.91 |

Only one PHASE rise comes before READY in this deck, so the run shows the new search in closed loop with the transistor-level timer and an early reset, but not the four stale cycles of the review's case. Those are covered by the testbench. With RST_N following READY the reset would end at 51.9 us, after the rise at 40 us, so the new search gives the same trajectory in this deck either way. The earlier search would have taken the rise at 40 us as its skipped edge and settled one cycle sooner.
