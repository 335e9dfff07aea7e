* reference current, 20 uA with a 1 Mohm shunt and pad capacitance
* iref is on from the operating point, as it is before the macro is powered up. ref_bias
* takes about 5 us to settle from a cold iref (ref_bias bench), far longer than a trim.
iref 0 iref dc 20u
rref iref 0 1meg
cref iref 0 200f
