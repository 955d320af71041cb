CAYDS model test deck: prints one good and one garbled figure
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
echo "gain_db = 70.5"
echo "beta = abc"
.endc
.end
