* Trim pins whose on level follows the rail, as logic on the same rail would: the
* trim search sets vtrimN at the corner's level ({vdd}), and each pin is that
* level scaled by v(vdd)/{vdd}, so the code is held while the rail moves.
* Netlist part: include at the top level of a deck that drives vdd.
vtrim0 p0 0 0
vtrim1 p1 0 0
vtrim2 p2 0 0
vtrim3 p3 0 0
vtrim4 p4 0 0
vtrim5 p5 0 0
vtrim6 p6 0 0
btrim0 trim0 0 v = v(p0) * v(vdd) / {vdd}
btrim1 trim1 0 v = v(p1) * v(vdd) / {vdd}
btrim2 trim2 0 v = v(p2) * v(vdd) / {vdd}
btrim3 trim3 0 v = v(p3) * v(vdd) / {vdd}
btrim4 trim4 0 v = v(p4) * v(vdd) / {vdd}
btrim5 trim5 0 v = v(p5) * v(vdd) / {vdd}
btrim6 trim6 0 v = v(p6) * v(vdd) / {vdd}
