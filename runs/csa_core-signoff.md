# Sign-off table of the csa_core configuration

Written by `signoff run signoff/csa_core.toml` (its spec/table.md), from commit 99e73b5 on 2026-12-22, on the extracted layout of csa_core with its parallel fingers merged. The run ended SIGNOFF PASS: zero DRC errors in the kit's decks, an LVS match, the extraction accepted (pex), the row below, and the planted layout fault caught by LVS. The table is copied unchanged below this paragraph; the run's logs are not kept.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin, extracted core, 0 and 40 pF, both ranges | at least 55 | 59.398 | deg | slow_cold cdet=0 range=1 | 59.398 | 94.747 | met |
