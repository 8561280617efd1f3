# Logic script path cut short under sign-off

The first sign-off run of the model bench at tt (`signoff sim signoff/leyrelock.toml model --corner tt`) stopped at the cold start with the logic, with "osc_en never rose". The script host in the co-simulation had printed "host error: cannot open /build/dev/model/so-tt/spec/model/tt/logic/logic_cold_start.host" and never released reset. The host reads its script path from a plusarg into a register of 64 characters, which keeps only the last 64 characters of the path. Development runs passed because their run folders are shorter.

The register in the host now holds 1024 characters, and the bench builds the logic and writes its scripts in its own run folder.
