a seed past 2^31 - 1
.option seed=2147483648
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let level = v(a)
echo "level = $&level"
quit
.endc
.end
