Current sources at the edge of saturation
=========================================

With the first cascode bias (VBC at 1.17 V), the node between each current source and its cascode sat at 0.30 V while the source's saturation voltage was 0.27 V. The headroom budget asks for 50 mV above saturation, and at the slow, cold corner the sources would have entered the linear region.

The VBC diode was narrowed from 1.5 um to 1.0 um, which lifts VBC to 1.35 V and the source drains to 0.43 V at typical. The cascode keeps 0.25 V across it with the X nodes near 0.94 V.
