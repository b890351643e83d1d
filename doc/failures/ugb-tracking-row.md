# ugb: vdump within 20 mV through a 5 ns one-sided pulse

bench/ugb_track.sp holds vctrl on a capacitor of Cint's size and pumps 84 uA one way for 5 ns at code 7. vdump then has to follow a vctrl that ramps by 7 mV/ns while it loses or gains 84 uA, so a buffer of transconductance G with a grounded reservoir C trails by about (84 uA + C x 7 mV/ns) / G. Keeping that under 20 mV with a stable loop needs G near 8 mS and a crossover near 200 MHz.

Three designs were run against the row:

| Design | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| class-AB mirrors on the diode nodes, 6 pF grounded | 29 to 32 mV at 0.9 and 1.2 V | not run | not run | bench/ugb_track.sp, tt, working tree of 2026-12-20 |
| buffered mirrors, 12 pF from vdump to vctrl | 17.7, 16.8, 20.8 mV | 18.5, 18.6, 23.5 mV | 16.6, 14.3, 18.4 mV | same bench at 0.6, 0.9 and 1.2 V, working tree of 2026-12-20 |
| buffered mirrors, 8.5 pF grounded (committed) | 30.9 mV | 35.7 mV | 26.4 mV | same bench, worst of 0.6, 0.9 and 1.2 V, working tree of 2026-12-20 |

The second design met the row at tt and ff_cold but is unstable with the filter's own vctrl (see the note on the reservoir returned to vctrl). The committed design is worst at 0.6 V, where only the pmos pair works. A faster version at about 400 uA of supply current still read 21 to 25 mV at tt.
