| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trip point of the whole monitor minus the programmed threshold | +/-10 mV | 12.5 | mV | slow_code_15 | -3.25 | 12.5 | missed |
