two sections, the second with a floating node
.control
set num_threads=1
echo "section = 1"
source two_sections_good.cir
op
let level = v(a)
echo "level = $&level"
destroy all
remcirc
echo "section = 2"
source two_sections_floating.cir
op
let level = v(b)
echo "level = $&level"
quit
.endc
.end
