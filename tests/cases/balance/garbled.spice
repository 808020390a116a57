* Balance test netlist: a value with no number
C0 outp vss big
