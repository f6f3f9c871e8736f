* fixgain bench fixture: 100 ohm differential source, supply, reference, enable drive, loads
* each deck adds its own ven (en_src) and vdiff (drive) sources
* A deck that needs another source includes fixture_macro.inc and draws its own.

.include fixture_source.inc
.include fixture_macro.inc
