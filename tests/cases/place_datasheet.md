# Three-port front end

## Ports

| port | direction | type | description |
|---|---|---|---|
| VDD | inout | power | supply |
| EN | input | digital | enable |
| VBE | output | signal | emitter voltage |

## Specification

| row | limit |
|---|---|
| idd | 800 |
