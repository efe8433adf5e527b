* stepped input envelope, written by benches/stepped_input.py
* 35 steps of 1 dB from -36 dBm available, 10 cycles each from 10 ns
.param rf_stop = 1.558333e-07
venv env 0 pwl(
+ 0.000000e+00 0.000000e+00
+ 1.000000e-08 1.002374e-02
+ 1.416567e-08 1.002374e-02
+ 1.416667e-08 1.124683e-02
+ 1.833233e-08 1.124683e-02
+ 1.833333e-08 1.261915e-02
+ 2.249900e-08 1.261915e-02
+ 2.250000e-08 1.415892e-02
+ 2.666567e-08 1.415892e-02
+ 2.666667e-08 1.588656e-02
+ 3.083233e-08 1.588656e-02
+ 3.083333e-08 1.782502e-02
+ 3.499900e-08 1.782502e-02
+ 3.500000e-08 2.000000e-02
+ 3.916567e-08 2.000000e-02
+ 3.916667e-08 2.244037e-02
+ 4.333233e-08 2.244037e-02
+ 4.333333e-08 2.517851e-02
+ 4.749900e-08 2.517851e-02
+ 4.750000e-08 2.825075e-02
+ 5.166567e-08 2.825075e-02
+ 5.166667e-08 3.169786e-02
+ 5.583233e-08 3.169786e-02
+ 5.583333e-08 3.556559e-02
+ 5.999900e-08 3.556559e-02
+ 6.000000e-08 3.990525e-02
+ 6.416567e-08 3.990525e-02
+ 6.416667e-08 4.477442e-02
+ 6.833233e-08 4.477442e-02
+ 6.833333e-08 5.023773e-02
+ 7.249900e-08 5.023773e-02
+ 7.250000e-08 5.636766e-02
+ 7.666567e-08 5.636766e-02
+ 7.666667e-08 6.324555e-02
+ 8.083233e-08 6.324555e-02
+ 8.083333e-08 7.096268e-02
+ 8.499900e-08 7.096268e-02
+ 8.500000e-08 7.962143e-02
+ 8.916567e-08 7.962143e-02
+ 8.916667e-08 8.933672e-02
+ 9.333233e-08 8.933672e-02
+ 9.333333e-08 1.002374e-01
+ 9.749900e-08 1.002374e-01
+ 9.750000e-08 1.124683e-01
+ 1.016657e-07 1.124683e-01
+ 1.016667e-07 1.261915e-01
+ 1.058323e-07 1.261915e-01
+ 1.058333e-07 1.415892e-01
+ 1.099990e-07 1.415892e-01
+ 1.100000e-07 1.588656e-01
+ 1.141657e-07 1.588656e-01
+ 1.141667e-07 1.782502e-01
+ 1.183323e-07 1.782502e-01
+ 1.183333e-07 2.000000e-01
+ 1.224990e-07 2.000000e-01
+ 1.225000e-07 2.244037e-01
+ 1.266657e-07 2.244037e-01
+ 1.266667e-07 2.517851e-01
+ 1.308323e-07 2.517851e-01
+ 1.308333e-07 2.825075e-01
+ 1.349990e-07 2.825075e-01
+ 1.350000e-07 3.169786e-01
+ 1.391657e-07 3.169786e-01
+ 1.391667e-07 3.556559e-01
+ 1.433323e-07 3.556559e-01
+ 1.433333e-07 3.990525e-01
+ 1.474990e-07 3.990525e-01
+ 1.475000e-07 4.477442e-01
+ 1.516657e-07 4.477442e-01
+ 1.516667e-07 5.023773e-01
+ 1.558323e-07 5.023773e-01 )
