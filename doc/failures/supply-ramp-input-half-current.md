# Supply: the ramp mirror's input at half its current

The ramp mirror's input side carries I_H all the time, between pulses too, so it was the third block tried for the 1.7 uA of room on the supply (after the ceiling detector and the hp core, see the two notes before). With the input current halved and the 2/8 um input units made 1 um wide, so that each unit keeps its current density, the supply bench gave 1.649 uA at tt and 0.8 V against 1.959 uA (`signoff sim signoff/delaytrim.toml supply --corner tt` on a copy of the cells of commit cd521e3).

The ramp's slope then fell by 27%. A 1/8 um unit carries 0.68 of a 2/8 um unit at the same gate voltage, not a half, because of the narrow-width effect (see "Narrow current copies off their width ratio"), so the mirror's ratio moved and the trim's centre went with it. Most of the saving did not come from the mirror either. The storage timer's current ITIMER is a copy on the mirror's gate, so it fell with the input, the timer tripped later and the comparator's storage burst was shorter: the saving came mainly from shortening the storage, which the offset row at slow cannot spare (Design review of the timer's architecture, third review, case 18). The change was reverted, and `supply_current` keeps its margin pending.
