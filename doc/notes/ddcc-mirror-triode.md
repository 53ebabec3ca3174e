# Conveyor mirror in triode

When the fold current was raised to 6.6 uA for phase margin, the PMOS cascode mirror kept its 1u/1u devices. Their overdrive at that current is near 0.47 V, so they sat deep in triode with 130 mV across them. At ss_cold the cascode bias from the first tdac also left the fold nodes at 40 mV, with the fold sinks in triode. The amplifier's gain fell, the replica tracked its input with a 32 mV offset and a 10 % gain error, and at ss_cold the loop barely oscillated.

The mirror is now 2u/0.2u, and the cascodes 4u/0.3u (PMOS) and 2u/0.3u (NMOS). VBCN and VBCP are made in tdac by a diode-connected replica of each cascode at the same current density, in series with an rhigh resistor that carries a reference current. The fold nodes then sit 190 to 220 mV above VSS and the mirror has 130 to 165 mV across it at every corner (ddcc_dc bench). These sizes were changed again for headroom at 1.08 V and 105 C (see the note on headroom at ss_hot), and the ddcc_dc rows now hold each device's Vds minus its Vdsat.
