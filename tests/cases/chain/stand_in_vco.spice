* Stand-in for vco_lc: a 2.43 GHz sine on outp through 5 ohm, the other ports held by resistors
.subckt vco_lc outp outn vtune en vdd vss
Vsine sine vss sin({vdd} 0.5 2.43e9)
Rsine sine outp 5
Routn outn vss 1meg
Rtune vtune vss 1meg
Ren en vss 1meg
.ends vco_lc
