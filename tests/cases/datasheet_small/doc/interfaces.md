# Block interfaces

## Ports

| Block | Ports |
|---|---|
| pll | ref ck0 ck90 vdd vss |
