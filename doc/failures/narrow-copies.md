# Narrow current copies off their width ratio

The first READY window used NMOS copies of the hp core 0.875 and 0.4375 um wide next to 12.5 um units, meant to carry 7% and 3.5% of I_H. At tt they carried 4.3% and 1.8%, and the 1 um PMOS copy of a 2 um diode carried 65% instead of 50%, so window_high never fell and READY stayed low. The narrow-width shift of the kit's LVT devices is that large below about 2 um. The copies keep their small widths to save current, but the widths were set from a DC run of each copy against its unit at the three corners. The resulting trip points are 0.24 to 0.25 and 0.54 to 0.63 of I_X/I_H, since the shifts move together over the corners.
