CAYDS dcmean: corrected bitstream mean at DC inputs, and supply power
* The input sequence is benches/dcmean.inc, the board benches/mod_board.inc;
* here OTA1 chopped and no extra input in the first cycle.
.param ukick=0
.param chop=1
.include benches/dcmean.inc
.end
