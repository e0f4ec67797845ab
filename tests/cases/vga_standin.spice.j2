* Stand-in for the VGA, made of ideal elements
.subckt vga vdd vss iref g0 g1 g2 g3 in out
* reference load
rref iref vss 1meg

* input pole
rin in vss {{ resistance }}
cin in vss {{ capacitance }}

* code from g3..g0
bcode code vss v=u(v(g0)-v(vdd)/2) + 2*u(v(g1)-v(vdd)/2) + 4*u(v(g2)-v(vdd)/2) + 8*u(v(g3)-v(vdd)/2)

* gain and cubic coefficient per code
bgain gain vss v=pwl(v(code), {% for value in gains %}{{ loop.index0 }}, {{ value }}{{ ", " if not loop.last }}{% endfor %})
bcubic cubic vss v=pwl(v(code), {% for value in cubics %}{{ loop.index0 }}, {{ value }}{{ ", " if not loop.last }}{% endfor %})

* output current into out
* The input current is read as the voltage across rin over rin, not through a 0 V source in series,
* because rin's own noise current would circulate in that loop and never reach the output.
bx x vss v=v(in, vss) / {{ resistance }}
* The cube is a product because ngspice's ^ takes the magnitude of a negative base.
bout vss out i=v(gain) * v(x) * (1 - v(cubic) * v(x) * v(x))
.ends vga
