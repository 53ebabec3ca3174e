# iref core current moved with the supply

The first core had M2's drain on the PMOS diode, about 0.35 V above M1's drain. At l=0.5u the DIBL of M2 then set part of the current, which moved by 6 % from 1.1 V to 1.3 V at tt.

An NMOS cascode (xmc, gate on NREF) now holds M2's drain near 0.2 V. The core's resistor drop moves by 1 % over the same range. The cascode lowered the current by about 25 %, so the resistor was shortened to 4 x 59 um to keep 0.5 uA in the core.
