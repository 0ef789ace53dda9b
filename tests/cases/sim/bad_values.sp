Measures printed as inf, nan, cut short, twice with different values and twice alike
v1 in 0 1
r1 in 0 1k

.control
set num_threads=1
op
let zero = 0
let infinite = log(zero)
let undefined = infinite - infinite
echo "d_inf = $&infinite"
echo "d_nan = $&undefined"
echo "d_cut = 3.2Warning:"
echo "d_twice = 1.0e-10"
echo "d_twice = 2.0e-10"
echo "d_same = 3.0e-10"
echo "d_same = 3.0e-10"
.endc
.end
