lipari test deck: one include and one setting
.include $ROOT/tests/cases/deck_part.spice
.include $PDK_ROOT/kit.spice
.param part = 0
vsrc a 0 {part}
.end
