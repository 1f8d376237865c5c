# ----------------------------------------------------------------------------
# startup_rows.toml: a start-up row among others, as sign-off reads them
# ----------------------------------------------------------------------------

[[spec]]
name   = "ota_offset_mc"
figure = "ota.offset_mv"
min    = -0.83
max    = 0.83
unit   = "mV"

[[spec]]
name   = "ota_startup"
figure = "startup.tail_ua"
min    = 0.75
unit   = "uA"
cell   = "sh_ota"
