# Sign-off table of the csa_core configuration

Written by `signoff run signoff/csa_core.toml` (its spec/table.md), from commit 1ee0629 on 2026-12-22, in a clean clone run by .ci/run with an empty HOME, on the extracted layout of csa_core with its parallel fingers merged. The run ended SIGNOFF PASS: zero DRC errors in the kit's decks, an LVS match, the extraction accepted (pex), the row below, and the planted layout fault caught by LVS. The table is copied unchanged below this paragraph; the run's logs are not kept. No file in ip/ or layout/ has changed since.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CSA loop phase margin, extracted core, 0 and 40 pF, both ranges | at least 55 | 61.182 | deg | slow_cold cdet=0 range=1 | 61.182 | 97.559 | met |
