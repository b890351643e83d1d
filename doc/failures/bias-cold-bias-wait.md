# bias: vmid too slow when en and hold rise together

bench/bias_vmid.sp at ss_hot with en and hold raised in the same reference cycle left vint 1.9% away from vmid after 160 ns (183 ns to 1%), although the case with the bias already running passed. The follower gate slewed at about 25 V/us behind a 0.3 pF Miller capacitor, and the output follower quiescent current of 20 uA made the last 50 mV of the approach take about 60 ns. The Miller capacitor is now 0.2 pF and the output follower runs at 40 uA with its replica at 10 uA, which gives 129 ns to 1% in that case.
