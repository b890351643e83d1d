# Floating node in the ring deck

The first run of the loop bench with every cell on transistors spent more than 6 CPU minutes on the 60 ns ring deck before it was stopped.
The deck carried the `lock_ok` load capacitor although it has no PFD, so that node was only a capacitor, the
operating point found a singular matrix, and gmin and source stepping both failed. The `lock_ok` load now
goes only into the closed-loop deck, and the ring deck's operating point takes under a second.
