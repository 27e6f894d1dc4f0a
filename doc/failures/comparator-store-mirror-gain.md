# Stored mirror without its signal path

With the store on XM8's gate and its capacitor to VDD, the mirror no longer carried the x1 half's signal during the decision, and only the d2 half drove x2. The delay at 70 mV/us rose to 141 ns at tt and 154 ns at the fast corner, past the 150 ns of comparator_delay.

The 1 pF store now lies between x1 and XM8's gate. XM8 follows x1 through it and keeps 97% of the mirror's gain, with the stored correction on top, and the delay is back to that of the comparator without storage.
