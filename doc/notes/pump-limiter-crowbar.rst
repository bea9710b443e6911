Pump limiter held its NOR drivers half on
=========================================

The first pump stopped its stage drivers with LIM, the drain of a PMOS that compares VCP with GATE,
fed straight into the two NOR gates. LIM settled mid-rail (0.7 to 0.8 V at DRAIN = 1.6 V), the NORs
conducted through both networks, and ring and pump drew 15.4 uA at typical, against 10 uA for the pump.

Cause: the limiter is a linear loop. Without gain after LIM, it finds a partial drive and holds it.

Fix: LIM now drives an inverter whose pull-up is a PB unit, so its crowbar is at most I_B, and a
second inverter gives STOP as a logic level. A 0.33 pF cap_cmim on LIM slows the limiter so that fewer
pump cycles are cut short. In the ring-and-pump block bench at typical and DRAIN = 1.6 V the ring then
draws 1.45 uA and the pump 9.0 uA, the bias stand-in's 1 uA included (schematic).
