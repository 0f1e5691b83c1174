<!-- signoff run signoff/divbuf.toml (its spec/table.md) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Quadrature spacing of the drawn divider and buffers, worst deviation from 90 degrees, mean and 3 sigma under mismatch at each corner | at most 5 | 5.3598 | deg | tt, 3sigma of 30 samples | -1.3725 | 5.3598 | missed |
