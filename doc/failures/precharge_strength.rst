Weak precharge
==============

Cause
-----

The first precharge switches were 1 µm wide. VPRE sits 0.74 to 1.2 V from VSS, where neither an
nfet nor a pfet gate at the rails has much overdrive, so the switch pair measured about 17 kΩ at
typical and more at slow_cold. CAL then settled with a time constant of about 2.3 ns, and with the
replica alone on CAL (38.6 µA) it stayed 0.4 V above VPRE instead of within the 30 mV of the headroom budget.
After the switches were widened, their gates were slow at slow_cold and the precharge was still on
0.5 ns into the integration.

Fix
---

The precharge switches are W = 8 µm (nfet) and 4 µm (pfet), on CAL and on the dummy alike, driven
by two inverters sized for their 30 fF of gates. With ±2 µA on CAL they hold it within 3.5 mV of
VPRE at typical and 5 mV at slow_cold, and the precharge gate is below 1 mV from 0.5 ns after the
falling edge at every corner.
