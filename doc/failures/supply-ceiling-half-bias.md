# Supply: the ceiling detector at half its bias

The supply current at tt and 0.8 V was 1.959 uA (supply bench on commit cd521e3), and the ceiling detector draws about 0.12 uA of it between pulses: 25 nA in its bias diode, 60 nA in the pair's tail and 37 nA in the level's branch (supply_blocks bench on the same commit, ramp 0.326 uA in all). Switching its branches with RUN had kicked the ramp mirror's gate and left its large load microseconds to charge (see Ceiling detector across the corners), so we halved its bias instead: IB_CEIL at an eighth of a core unit (12.5 nA), the level's res_xhigh_po doubled to 16 segments so that the level stays at I_H times R, and the tail at 30 nA. That takes about 0.06 uA off the supply.

The ceiling then ended a missed pulse after 5.40 us at tt, 6.89 us at slow and 4.18 us at fast, against 4.34, 5.30 and 3.44 us before (`signoff sim signoff/delaytrim.toml ceiling --corner tt,slow,fast`), so ceiling_end (3 to 6 us) failed at slow. The ramp crossed the level about 3.3 us after the pulse started at tt in both cases, so the difference is the detector's own delay, which doubled with the tail. The change was reverted. A faster detector at low current needs a smaller load than the 24/4 um mirror, whose size holds its offset near 4 mV, and has not been tried.
