| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed MSB error against the lower bits plus one unit, 3 sigma about the mean of 20 seeds (extracted array) | at least -0.875, at most 0.875 | -0.094414 | LSB | tt, 3sigma of 20 samples | -0.094414 | 0.082324 | met |
| Untrimmed MSB error with no mismatch: the drawing's own error, which must leave the trim's reach to the random part (extracted array) | at least -0.19, at most 0.19 | -0.015647 | LSB | ff_hot | -0.015647 | -0.010686 | met |
