# cp_slice: pfet_01v8_lvt at minimum length

The first slice netlist used pfet_01v8_lvt steering switches with L = 0.15 um. The DC bench stopped with "could not find a valid modelname" because the kit bins for pfet_01v8_lvt start at L = 0.35 um. Every lvt pfet in the slice and the UGB now uses L = 0.35 um or longer.
