# OpenSTA leaves reset-to-Q arcs out of timing unless asked: en's clear paths (through every flop's
# RESET_B to Q and on to chop_en, ck and ready) then go untimed. On before the final reports.
sta::set_preset_clr_arcs_enabled 1
