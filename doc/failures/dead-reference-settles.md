# A dead reference passing the settling check

With the injectors disconnected both cores stayed in their zero-current state at every corner (IX_DAC 0.8 pA at slow, 1.5 pA at tt). At the slow corner that leakage was flat within 1% after 62 us, so a settling time alone would have passed a dead reference. The startup measurement now also requires both final currents to lie between 0.5 and 2 times their design values and READY to be high at the end of the run, and fails the run otherwise. The same runs showed READY low whenever either core was held off.
