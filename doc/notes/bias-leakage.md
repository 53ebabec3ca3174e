# Leakage with EN low at ff_hot

With EN low at ff_hot, iref drew 82 nA. Most of it (65 nA) ran from the parked ND2 through the off cascode and the wide M2 into the resistor. An NMOS switch (xpd5, gate EN) in series with the M2 branch opens that path, and iref now draws 5 nA at ff_hot and 0.07 nA at tt.

Static logic drawn at l=0.5u leaked more than at l=0.13u, because the threshold falls with channel length in this kit. All enable and code logic is therefore minimum size at minimum length. tdac still draws 39 nA at ff_hot with EN low (0.6 nA at tt), most of it in the ten code gates.
