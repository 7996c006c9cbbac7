.subckt lmatch RFOUT LOAD
CSHUNT RFOUT 0 0.3p
LSERIES RFOUT COIL 7.3n
RCOIL COIL LOAD 14.9            ; Q of 10 at 3.25 GHz
RLOAD LOAD 0 50
.ends lmatch
