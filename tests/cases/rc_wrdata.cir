* wrdata deck for tests/test_records.py: an RC low-pass (tau = 1 us) driven by
* a 1 V step at 0.5 us, written by ngspice's wrdata without and with
* wr_vecnames into the folder it runs in (the test runs it in a temporary one).
V1 a 0 PULSE(0 1 0.5u 10n 10n 10u 20u)
R1 a b 1k
C1 b 0 1n
.control
tran 0.1u 2u 0 0.1u
wrdata rc_plain.txt v(a) v(b)
set wr_vecnames
wrdata rc_named.txt v(a) v(b)
.endc
.end
