[[spec]]
name = "core_sfdr"
figure = "core.sfdr_dbc"
min = 64
