# yarnel

yarnel is a test macro for the datasheet generator: a gm-C bandpass biquad at
2.00 MHz with a Q of 8 after trim.

```
 INP o--> [Gin] --> BP node --> [buf] --> OUTP
 INN o-->                  <-- [G1, G2] loop
```

## Pins

| Pin | Dir | Function |
|---|---|---|
| INP, INN | in | transducer |
| OUTP, OUTN | out | bandpass output |

## Using the project

Nothing here.
