# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Comparator repeated its last decision

A NAND SR latch sat directly on the StrongARM latch nodes, and every strobe returned the held state (one wrong decision in two at tt, and the decision measures found no edge). A NAND input loads its latch node more while that NAND's output is low, so the two latch nodes differed by a few fF, which is an offset that follows the held state and is well over 1 mV. Minimum inverters now sit on both latch nodes, which both see a high input during precharge and so load them equally, and a NOR SR latch follows them.

## Comparator and drivers leaked at ff_hot

The comparator drew 197 nA while holding at ff_hot, and each phase driver 184 nA. Their L 0.15 pfet_01v8 devices that stay off with the full supply across them leak about 50 nA/um at ff and 85 C. These PMOS are now at L 0.25, which brought the comparator to 1.3 nA and a driver to about 0.1 nA, and moved the decision at ff_hot from 0.49 to 0.67 ns and the driver edge at ss_cold from 0.54 to 0.79 ns.

## Reset time constant read from the reference's recovery

At ff_hot the switches bench gave 1.41 ns on one output and 0.13 ns on the other. The fourteen load gates drew their channel charge from the same 500 Ohm vcm net, which dipped by 20 mV, and the single-ended measure timed vcm's recovery rather than the switch. The idle load gates now have their own copy of vcm, and the time constant is taken from the differential tail.
