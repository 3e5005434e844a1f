| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency, extracted | at least 1 | 1.2 | GHz | slow temp=125 | 1.2 | 2.5 | met |
