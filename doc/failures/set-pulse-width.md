# pulse_control set pulse widened

The set pulse in pulse_control, the overlap of enable high and late_b not yet low, lasted 2.5 ns at tt and 8 ns at slow. The dnl and power-up testbenches lost pulses to it at 5 to 10 ns steps, and it was narrow for silicon too, since more wire load on late_b would shorten it further.

The inverter that makes late_b now has a 0.42/20 PMOS on its slow edge. The set pulse is 16 ns at ff (1.0 V, 70 C), 32 ns at tt and 120 ns at ss (0.8 V, 0 C), still far below the shortest PMOS pulse, so STOP and CEIL end every pulse as before. In the loop testbench, whose largest step is 50 ns, every PHASE fall after READY started a pulse.
