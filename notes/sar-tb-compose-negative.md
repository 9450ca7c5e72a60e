# Logic bench: negative values in compose

The first case table held 6 offsets where 12 were written, and the first of them was 0.

## Cause

`compose NAME values 20m -20m` reads `20m -20m` as one expression, a difference of zero. Each negative
value was subtracted from the value before it.

## Fix

Every negative value in the table is written in parentheses, for example `(-20m)`.
