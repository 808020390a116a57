* Balance test netlist: a capacitor line cut short
C0 outp vss
