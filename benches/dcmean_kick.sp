CAYDS dcmean_kick: dcmean with x2 moved by 1 mV in its first cycles (design review R8)
* R8: x2 moved by 1 mV at the start, through the input: u + 0.0088889
* in cycle 2 moves x1[3] by 2 mV, x2[4] by 1 mV; goal r8_kick
.param ukick=0.0088889
.param chop=1
.include benches/dcmean.inc
.end
