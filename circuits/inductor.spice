* lumped inductor, Q 10 at 5.5 GHz
.subckt inductor a b vss l=2.3n
.param rdc={0.5*l/1n}
.param xl={2*3.14159265*5.5e9*l}
.param rpar={xl/(1/10 - rdc/xl)}
.param cend={5f*l/1n}
ls a mid {l}
rs mid b {rdc}
rp a b {rpar}
ca a vss {cend}
cb b vss {cend}
.ends inductor
