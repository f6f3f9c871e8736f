* fixgain bench source: series R and L a side at vcc - 1.8 V, driven from node drive
* each deck adds its own ven (en_src) and vdiff (drive) sources

.include ../fixture_macro.inc

* defaults for a hand run
* signoff writes a row's at = {source_resistance, source_inductance} as .param
* lines after the deck, and the last .param wins.
.param source_resistance = 50
.param source_inductance = 0
.param vcm = {vdd - 1.8}

vcm cm 0 {vcm}
ep sp cm drive 0 0.5
en sn cm drive 0 -0.5
rsp sp seriesp {source_resistance}
lsp seriesp testp {source_inductance}
rsn sn seriesn {source_resistance}
lsn seriesn testn {source_inductance}

* zero-volt test sources at the pins, for the loop bench
vtestp testp inp 0
vtestn testn inn 0
