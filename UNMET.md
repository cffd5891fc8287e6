# Unmet figures

One row per figure not met yet. `.ci/run` prints this file; no release is cut while it holds a row.

| what | goal | now | why / next |
|---|---|---|---|
