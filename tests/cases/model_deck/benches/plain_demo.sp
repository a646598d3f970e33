plain_demo: a plain deck as signoff runs it, for the deck writer
.lib /nowhere/models.lib tt
.include fixture.spice
.param vdd=1.8

xtop a b vdd 0 top
.control
tran 1n 10n
.endc
.end
