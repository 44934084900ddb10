Top bench over its time limit
=============================

The first top run at typical did not finish within its 45 minutes. A 300 ns piece of it showed 4074 accepted time points (13.6 a nanosecond) at about 32 ms each, which puts the whole 4.7 us run near 35 minutes of transient alone. With the sample clock held still the same piece needed 1641 points and 35 s instead of 129 s, so the 250 MHz clock, with the 48 retiming flip-flops it toggles, is most of the cost. The output line and the time-step limit were not: an ideal wire in place of the line saved 3%, and a 1 ns step limit 5%.

The top bench now stops the sample clock after 50 cycles and restarts it at 3301 ns, 170 ns before READY, so the CALMODE and READY synchronisers in the CLK domain still run on a live clock. With ideal supplies the clock has no path into CAL, so the search sees nothing different. The benches that carry the logic then used the KLU solver, which took a further 10% off, until KLU was found to corrupt the outputs of the co-simulation bridges once the time step grows; they now use the default solver. The top run at typical then took 21 minutes (signoff sim top, tt).
