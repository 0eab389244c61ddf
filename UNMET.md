# Figures not yet met

The one list of figures the project has set itself and does not meet yet. `.ci/run` prints
it; no release is cut while it holds a row.

| Figure | Target | Now | Issue |
|---|---|---|---|
