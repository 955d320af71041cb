CAYDS dcmean_nochop: dcmean with OTA1 unchopped (CHOP = 0)
* The specification's typical mean rows for the unchopped mode.
.param ukick=0
.param chop=0
.include benches/dcmean.inc
.end
