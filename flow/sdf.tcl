# Cell delays for gate-level simulation

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
read_spef $::env(STA_RESULTS)/6_final.spef
write_sdf -divider . -include_typ -no_timestamp $::env(SDF_OUT)
