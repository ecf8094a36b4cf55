known load current with two harmonics
* Fundamental of 4.1672 mA (gain -6.02 dB against 0.84 V into 100.785 Ohm), 1% third and 0.5% fifth: THD 1.118%
i1 0 a sin(0 4.1672m 2k)
i3 0 a sin(0 41.672u 6k)
i5 0 a sin(0 20.836u 10k)
rload a 0 1
.control
set num_threads=1
tran 0.1u 0.75m 0 0.1u
set fourgridsize=20000
set nfreqs=11
fourier 2k v(a)
echo "thd_input_v = 0.84"
echo "thd_load_ohm = 100.785"
.endc
.end
