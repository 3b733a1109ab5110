# Registers

| Address | Register | Bits | Field | Access | Reset | Description |
|---|---|---|---|---|---|---|
| 0x0 | CONTROL | [1:0] | ratio | rw | 2 | Divide ratio. |
