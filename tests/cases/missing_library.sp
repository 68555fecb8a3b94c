* co-simulated logic whose library is missing
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
aadc [a] [a_d] to_digital
.model to_digital adc_bridge(in_low=0.5 in_high=0.5)
alogic [a_d] [q_d] logic
.model logic d_cosim simulation="$CASES/missing_library.so"
adac [q_d] [q] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1)
rq q 0 1k
.control
set num_threads=1
tran 0.1n 20n
.endc
.end
