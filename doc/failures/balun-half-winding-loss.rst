Balun secondary with too little loss
====================================

The first balun model gave each half of the centre-tapped secondary a series R of w0*lhalf/8, the Q 8 rule applied to the half winding alone. The mutual inductance between the two halves then adds to the secondary's inductance without adding loss, so the whole secondary had a Q of 8*(1+khalf), 14 with khalf 0.75. At tt the path read a balun loss of 1.19 dB, below the 1.38 dB that no termination can beat for k 0.78 and Q 8, and that figure gave the slip away.

Each half now carries the R of half the whole winding, w0*lsec/16 with lsec = 2*lhalf*(1+khalf), so the secondary has Q 8 in the differential mode. With the same values the loss at tt is 1.48 dB, the noise figure 3.17 dB against 2.92 dB, and the worst-code gain 14.60 dB against 14.89 dB.
