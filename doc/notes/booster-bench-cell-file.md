# Booster bench and the cell file

The booster loop can only be broken inside correlating_integrator, because pd is one node shared by the booster gate and the source of M1. The input stage is therefore the subcircuit integrator_front, with the booster gate on its own pin, and booster_loop.sp instantiates it directly. signoff reads a cell file only when the deck instantiates that cell, so the first run stopped with "unknown subckt integrator_front". The bench now also places an unpowered correlating_integrator. The bench reaches M1's current by a device probe, and so runs only on the schematic. An extracted core will need another way to set M1 = 4 and 10 uA.
