# Start-up released before the xhp core had started

A stack of two 40/2 NMOS on the core gates was tried, to make sure start falls hard once the cores run. At the slow corner it released the start-up while the xhp core carried only 8 nA, because even that current was enough for such a wide stack to beat the keeper. The core then charged its own large NMOS gates at its own small current and took 84 us to settle within 1%.

The stack went back to short, narrower devices (4/1 and 10/1), whose higher threshold lets them beat the keeper only near the design currents. The xhp NMOS length went from 16 to 14 um, which keeps the supply tracking and removes 23% of the gate area. Settling is now 27 to 43 us over the three corners.
