# Trapezoidal ringing on the output loads

The first top run at tt, 27 C gave sink currents that alternated between 9.55 uA and 11.42 uA
from one time step to the next while the pin voltage stayed at 1.105 V. The trapezoidal rule
rings on the 2 pF gate load of each output, and the 0 V sense source carries that ringing.
The configuration now sets Gear integration for every bench, after which the same run read
10.53 uA on every sink and settled within its 1% band.

Both runs were `signoff sim` of the top bench on the schematic netlists.
