<!-- Written by unaband/noise_split.py (make noise-split) at commit 88319b2; do not edit -->

# Output noise by device group

Output noise current over f0/2 to 2 f0 at TUNE=3, in nA rms, with the flicker part in brackets.
Groups are added in power. The runs are `signoff sim signoff/unaband.toml noise_split --corner
tt,ss_cold,ff_hot --schematic --at c0=2p,47p` on the schematic netlists, C0 = 47 pF unless named.

| group | tt | ss_cold | ff_hot |
|---|---|---|---|
| input stage | 0.73 (0.43) | 0.49 (0.29) | 1.10 (0.64) |
| bias | 1.22 (0.09) | 0.87 (0.07) | 1.65 (0.11) |
| core sinks | 2.05 (0.28) | 1.37 (0.23) | 2.85 (0.33) |
| conveyor 2 | 3.36 (1.11) | 2.31 (0.88) | 4.68 (1.40) |
| conveyor 1 | 0.33 (0.15) | 0.22 (0.11) | 0.46 (0.20) |
| output chain | 1.67 (0.38) | 1.16 (0.32) | 2.29 (0.46) |
| buffer and lead zero | 1.22 (0.23) | 0.83 (0.18) | 1.78 (0.29) |
| bench load and transducer | 0.00 (0.00) | 0.00 (0.00) | 0.00 (0.00) |
| all, flicker apart | 4.68 (1.32) | 3.21 (1.03) | 6.53 (1.68) |
| all, C0 = 2 pF | 4.64 | 3.18 | 6.45 |
| C0 part, sqrt(N(47 pF)² − N(2 pF)²) | 0.65 | 0.42 | 1.00 |
| f0 at C0 = 47 pF (kHz) | 252.1 | 192.2 | 330.3 |

The five largest devices at C0 = 47 pF, nA rms:

- tt: xcore.xcv2.xmx 1.89, xcore.xcv2.xmn2 1.67, xcore.xcv2.xmn1 1.67, xcore.xmb 1.52, xcore.xms3 1.31
- ss_cold: xcore.xcv2.xmx 1.29, xcore.xcv2.xmn2 1.15, xcore.xcv2.xmn1 1.15, xcore.xmb 1.02, xcore.xms3 0.87
- ff_hot: xcore.xcv2.xmx 2.65, xcore.xcv2.xmn2 2.31, xcore.xcv2.xmn1 2.30, xcore.xmb 2.07, xcore.xms3 1.85
