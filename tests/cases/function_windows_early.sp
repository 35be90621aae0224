* Windows of the function bench as first written, from the third carrier
* cycle of each code's second sample, for tests/test_function_deck.tcl
* samples 0 to 14: (11,4) x3, (0+,11), (-4,11) x2, (-11,0+), (-11,-4) x2, (0-,-11), (4,-11) x2, (4,0-), (4,11) x2
let w0 = 100p + 18*period
let w1 = 100p + 24*period
echo "c11p4 11 4 $&w0 $&w1" >> function.seg
let w0 = 100p + 42*period
let w1 = 100p + 48*period
echo "cm4p11 -4 11 $&w0 $&w1" >> function.seg
let w0 = 100p + 66*period
let w1 = 100p + 72*period
echo "cm11m4 -11 -4 $&w0 $&w1" >> function.seg
let w0 = 100p + 90*period
let w1 = 100p + 96*period
echo "c4m11 4 -11 $&w0 $&w1" >> function.seg
let w0 = 100p + 114*period
let w1 = 100p + 120*period
echo "c4p11 4 11 $&w0 $&w1" >> function.seg
