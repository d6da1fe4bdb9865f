NVTCAM MTJ model testbench

.include ../spice/mtj_bench.sp

* 100 uA low to high: flips after t_switch
I1 0 A1 pwl(0 0 0.1n 100u)
N1 A1 0 mtj_bench start_high=0
* 60 uA high to low: flips after t_switch
I3 A3 0 pwl(0 0 0.1n 60u)
N3 A3 0 mtj_bench start_high=1
* 60 uA low to high, under the 70 uA critical current: holds
I4 0 A4 pwl(0 0 0.1n 60u)
N4 A4 0 mtj_bench start_high=0
* 150 uA for 1.5 ns every 20 ns, twenty times: holds
I2 0 A2 pulse(0 150u 1n 50p 50p 1.45n 20n 20)
N2 A2 0 mtj_bench start_high=0

.control
set num_threads=1
save v(n1#s) v(n2#s) v(n3#s) v(n4#s) v(n2#tup)
tran 10p 420n
meas tran flip_up_ns when v(n1#s)=0.5 rise=1
meas tran flip_down_ns when v(n3#s)=0.5 fall=1
meas tran below_critical max v(n4#s)
meas tran pulse_train max v(n2#s)
meas tran timer_peak max v(n2#tup)
let flip_up = flip_up_ns * 1e9
let flip_down = flip_down_ns * 1e9
print flip_up flip_down below_critical pulse_train timer_peak
.endc
.end
