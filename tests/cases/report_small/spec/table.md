| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest output frequency | at least 1 | 1.0981 | GHz | slow temp=125 | 1.0981 | 2.917 | met on the schematic |
| stretch jitter | at most 9 | 10.2 | ps | slow |  10.2 | 10.2 | missed (stretch) |
