* noise tones and input levels
* Generated file, do not edit. Regenerate with `python3 benches/noise_source.py`.
* ==============================================================================
* noise_source.sp    Tones for the noise bench, and its input levels
* ==============================================================================

* tones, scaled by v(scale) in V/sqrt(Hz)
BTONES tones 0 V = v(scale) * 10000 * (
+ sin(6.283185307 * (6.718212e+06 * time + 0.847434)) + sin(6.283185307 * (8.818873e+07 * time + 0.255069)) + sin(6.283185307 * (1.247718e+08 * time + 0.449491)) +
+ sin(6.283185307 * (1.825796e+08 * time + 0.788723)) + sin(6.283185307 * (2.046930e+08 * time + 0.028347)) + sin(6.283185307 * (2.917883e+08 * time + 0.432767)) +
+ sin(6.283185307 * (3.381140e+08 * time + 0.002106)) + sin(6.283185307 * (3.722694e+08 * time + 0.721540)) + sin(6.283185307 * (4.114381e+08 * time + 0.945271)) +
+ sin(6.283185307 * (4.950714e+08 * time + 0.030590)) + sin(6.283185307 * (5.012723e+08 * time + 0.541412)) + sin(6.283185307 * (5.969575e+08 * time + 0.381204)) +
+ sin(6.283185307 * (6.108300e+08 * time + 0.422117)) + sin(6.283185307 * (6.514520e+08 * time + 0.221692)) + sin(6.283185307 * (7.218944e+08 * time + 0.495812)) +
+ sin(6.283185307 * (7.616542e+08 * time + 0.230867)) + sin(6.283185307 * (8.109391e+08 * time + 0.459603)) + sin(6.283185307 * (8.644891e+08 * time + 0.021490)) +
+ sin(6.283185307 * (9.418789e+08 * time + 0.556454)) + sin(6.283185307 * (9.821147e+08 * time + 0.185906)) + sin(6.283185307 * (1.049627e+09 * time + 0.859947)) +
+ sin(6.283185307 * (1.056044e+09 * time + 0.332695)) + sin(6.283185307 * (1.136074e+09 * time + 0.711192)) + sin(6.283185307 * (1.196822e+09 * time + 0.422107)) +
+ sin(6.283185307 * (1.241502e+09 * time + 0.670306)) + sin(6.283185307 * (1.265168e+09 * time + 0.587581)) + sin(6.283185307 * (1.344124e+09 * time + 0.846197)) +
+ sin(6.283185307 * (1.375264e+09 * time + 0.589002)) + sin(6.283185307 * (1.401726e+09 * time + 0.242740)) + sin(6.283185307 * (1.489870e+09 * time + 0.414314)) +
+ sin(6.283185307 * (1.508650e+09 * time + 0.548799)) + sin(6.283185307 * (1.585152e+09 * time + 0.674486)) + sin(6.283185307 * (1.618735e+09 * time + 0.438962)) +
+ sin(6.283185307 * (1.675421e+09 * time + 0.778443)) + sin(6.283185307 * (1.726047e+09 * time + 0.393255)) + sin(6.283185307 * (1.774485e+09 * time + 0.029575)) +
+ sin(6.283185307 * (1.802174e+09 * time + 0.703382)) + sin(6.283185307 * (1.899159e+09 * time + 0.593184)) + sin(6.283185307 * (1.919680e+09 * time + 0.170349)) +
+ sin(6.283185307 * (1.975112e+09 * time + 0.982077)) + sin(6.283185307 * (2.038526e+09 * time + 0.539617)) + sin(6.283185307 * (2.093014e+09 * time + 0.232176)) +
+ sin(6.283185307 * (2.125689e+09 * time + 0.952467)) + sin(6.283185307 * (2.178890e+09 * time + 0.459132)) + sin(6.283185307 * (2.213464e+09 * time + 0.547996)) +
+ sin(6.283185307 * (2.297856e+09 * time + 0.005709)) + sin(6.283185307 * (2.339183e+09 * time + 0.820486)) + sin(6.283185307 * (2.394309e+09 * time + 0.740503)) +
+ sin(6.283185307 * (2.440457e+09 * time + 0.518678)) + sin(6.283185307 * (2.478068e+09 * time + 0.426091)) + sin(6.283185307 * (2.502806e+09 * time + 0.870010)) +
+ sin(6.283185307 * (2.578500e+09 * time + 0.199839)) + sin(6.283185307 * (2.625236e+09 * time + 0.484925)) + sin(6.283185307 * (2.667839e+09 * time + 0.346078)) +
+ sin(6.283185307 * (2.726924e+09 * time + 0.623489)) + sin(6.283185307 * (2.780623e+09 * time + 0.458147)) + sin(6.283185307 * (2.801399e+09 * time + 0.229605)) +
+ sin(6.283185307 * (2.858861e+09 * time + 0.584461)) + sin(6.283185307 * (2.943050e+09 * time + 0.798439)) + sin(6.283185307 * (2.989855e+09 * time + 0.816437)) +
+ sin(6.283185307 * (3.012765e+09 * time + 0.841745)) + sin(6.283185307 * (3.083656e+09 * time + 0.083234)) + sin(6.283185307 * (3.100835e+09 * time + 0.014560)) +
+ sin(6.283185307 * (3.187779e+09 * time + 0.249559)) + sin(6.283185307 * (3.205474e+09 * time + 0.624802)) + sin(6.283185307 * (3.267221e+09 * time + 0.069515)) +
+ sin(6.283185307 * (3.307981e+09 * time + 0.527380)) + sin(6.283185307 * (3.358407e+09 * time + 0.272914)) + sin(6.283185307 * (3.435579e+09 * time + 0.454702)) +
+ sin(6.283185307 * (3.466100e+09 * time + 0.473771)) + sin(6.283185307 * (3.501182e+09 * time + 0.386557)) + sin(6.283185307 * (3.571046e+09 * time + 0.188039)) +
+ sin(6.283185307 * (3.605438e+09 * time + 0.899819)) + sin(6.283185307 * (3.675506e+09 * time + 0.209091)) + sin(6.283185307 * (3.730282e+09 * time + 0.817040)) +
+ sin(6.283185307 * (3.751041e+09 * time + 0.017865)) + sin(6.283185307 * (3.807323e+09 * time + 0.718835)) + sin(6.283185307 * (3.858011e+09 * time + 0.704606)) +
+ sin(6.283185307 * (3.933909e+09 * time + 0.544702)) + sin(6.283185307 * (3.961030e+09 * time + 0.975595)) + sin(6.283185307 * (4.039891e+09 * time + 0.516600)) +
+ sin(6.283185307 * (4.061160e+09 * time + 0.648506)) + sin(6.283185307 * (4.119745e+09 * time + 0.575846)) + sin(6.283185307 * (4.166062e+09 * time + 0.630948)) +
+ sin(6.283185307 * (4.202939e+09 * time + 0.298606)) + sin(6.283185307 * (4.298395e+09 * time + 0.875534)) + sin(6.283185307 * (4.315319e+09 * time + 0.858514)) +
+ sin(6.283185307 * (4.365518e+09 * time + 0.939288)) + sin(6.283185307 * (4.437192e+09 * time + 0.416172)) + sin(6.283185307 * (4.462618e+09 * time + 0.008480)) +
+ sin(6.283185307 * (4.543936e+09 * time + 0.037917)) + sin(6.283185307 * (4.590971e+09 * time + 0.962201)) + sin(6.283185307 * (4.628514e+09 * time + 0.171517)) +
+ sin(6.283185307 * (4.693389e+09 * time + 0.973775)) + sin(6.283185307 * (4.735201e+09 * time + 0.508874)) + sin(6.283185307 * (4.768898e+09 * time + 0.346931)) +
+ sin(6.283185307 * (4.810288e+09 * time + 0.674153)) + sin(6.283185307 * (4.871648e+09 * time + 0.194119)) + sin(6.283185307 * (4.905221e+09 * time + 0.665958)) +
+ sin(6.283185307 * (4.964804e+09 * time + 0.499800)) + sin(6.283185307 * (5.016267e+09 * time + 0.871622)) + sin(6.283185307 * (5.094984e+09 * time + 0.018093)) +
+ sin(6.283185307 * (5.110043e+09 * time + 0.327741)) + sin(6.283185307 * (5.199352e+09 * time + 0.782700)) + sin(6.283185307 * (5.216955e+09 * time + 0.213030)) +
+ sin(6.283185307 * (5.283723e+09 * time + 0.837701)) + sin(6.283185307 * (5.346609e+09 * time + 0.343850)) + sin(6.283185307 * (5.394120e+09 * time + 0.687110)) +
+ sin(6.283185307 * (5.424225e+09 * time + 0.985508)) + sin(6.283185307 * (5.461732e+09 * time + 0.725465)) + sin(6.283185307 * (5.504234e+09 * time + 0.169694)) +
+ sin(6.283185307 * (5.595549e+09 * time + 0.212968)) + sin(6.283185307 * (5.637956e+09 * time + 0.600209)) + sin(6.283185307 * (5.692057e+09 * time + 0.368108)) +
+ sin(6.283185307 * (5.717014e+09 * time + 0.291215)) + sin(6.283185307 * (5.793371e+09 * time + 0.603983)) + sin(6.283185307 * (5.847715e+09 * time + 0.887265)) +
+ sin(6.283185307 * (5.856767e+09 * time + 0.551170)) + sin(6.283185307 * (5.905214e+09 * time + 0.039138)) + sin(6.283185307 * (5.953660e+09 * time + 0.866168)) +
+ sin(6.283185307 * (6.039406e+09 * time + 0.828506)) + sin(6.283185307 * (6.067045e+09 * time + 0.615186)) + sin(6.283185307 * (6.139095e+09 * time + 0.378040)) +
+ sin(6.283185307 * (6.178539e+09 * time + 0.223714)) + sin(6.283185307 * (6.204087e+09 * time + 0.266724)) + sin(6.283185307 * (6.294538e+09 * time + 0.564447)) +
+ sin(6.283185307 * (6.346253e+09 * time + 0.457769)) + sin(6.283185307 * (6.363859e+09 * time + 0.787015)) + sin(6.283185307 * (6.441388e+09 * time + 0.012382)) +
+ sin(6.283185307 * (6.483521e+09 * time + 0.091683)) + sin(6.283185307 * (6.505755e+09 * time + 0.885060)) + sin(6.283185307 * (6.552001e+09 * time + 0.239633)) +
+ sin(6.283185307 * (6.649408e+09 * time + 0.421014)) + sin(6.283185307 * (6.655778e+09 * time + 0.167383)) + sin(6.283185307 * (6.712071e+09 * time + 0.744006)) +
+ sin(6.283185307 * (6.755142e+09 * time + 0.910764)) + sin(6.283185307 * (6.818914e+09 * time + 0.970264)) + sin(6.283185307 * (6.895461e+09 * time + 0.294024)) +
+ sin(6.283185307 * (6.912671e+09 * time + 0.477010)) + sin(6.283185307 * (6.955006e+09 * time + 0.652050)) + sin(6.283185307 * (7.001981e+09 * time + 0.010506)) +
+ sin(6.283185307 * (7.099129e+09 * time + 0.295550)) + sin(6.283185307 * (7.129829e+09 * time + 0.449845)) + sin(6.283185307 * (7.165664e+09 * time + 0.062965)) +
+ sin(6.283185307 * (7.245670e+09 * time + 0.969813)) + sin(6.283185307 * (7.298490e+09 * time + 0.111362)) + sin(6.283185307 * (7.310760e+09 * time + 0.617807)) +
+ sin(6.283185307 * (7.398998e+09 * time + 0.542913)) + sin(6.283185307 * (7.434409e+09 * time + 0.661834)) + sin(6.283185307 * (7.462954e+09 * time + 0.541602)) +
+ sin(6.283185307 * (7.515366e+09 * time + 0.246381)) + sin(6.283185307 * (7.554068e+09 * time + 0.280787)) + sin(6.283185307 * (7.649169e+09 * time + 0.447902)) +
+ sin(6.283185307 * (7.682601e+09 * time + 0.643466)) + sin(6.283185307 * (7.747037e+09 * time + 0.390479)) + sin(6.283185307 * (7.765339e+09 * time + 0.327241)) +
+ sin(6.283185307 * (7.815837e+09 * time + 0.847135)) + sin(6.283185307 * (7.894675e+09 * time + 0.302809)) + sin(6.283185307 * (7.916717e+09 * time + 0.544225)) +
+ sin(6.283185307 * (7.978949e+09 * time + 0.595963)) + sin(6.283185307 * (8.012255e+09 * time + 0.020374)) + sin(6.283185307 * (8.062188e+09 * time + 0.072328)) +
+ sin(6.283185307 * (8.127560e+09 * time + 0.070916)) + sin(6.283185307 * (8.153756e+09 * time + 0.635382)) + sin(6.283185307 * (8.214541e+09 * time + 0.792185)) +
+ sin(6.283185307 * (8.274663e+09 * time + 0.862649)) + sin(6.283185307 * (8.307709e+09 * time + 0.501430)) + sin(6.283185307 * (8.389749e+09 * time + 0.077107)) +
+ sin(6.283185307 * (8.447461e+09 * time + 0.173242)) + sin(6.283185307 * (8.488810e+09 * time + 0.984896)) + sin(6.283185307 * (8.541078e+09 * time + 0.319784)) +
+ sin(6.283185307 * (8.555344e+09 * time + 0.514358)) + sin(6.283185307 * (8.645968e+09 * time + 0.293489)) + sin(6.283185307 * (8.694688e+09 * time + 0.141681)) +
+ sin(6.283185307 * (8.745524e+09 * time + 0.031760)) + sin(6.283185307 * (8.765803e+09 * time + 0.903088)) + sin(6.283185307 * (8.840193e+09 * time + 0.907154)) +
+ sin(6.283185307 * (8.892036e+09 * time + 0.746185)) + sin(6.283185307 * (8.934480e+09 * time + 0.178155)) + sin(6.283185307 * (8.971632e+09 * time + 0.157897)) +
+ sin(6.283185307 * (9.035741e+09 * time + 0.667779)) + sin(6.283185307 * (9.062629e+09 * time + 0.064414)) + sin(6.283185307 * (9.148169e+09 * time + 0.808253)) +
+ sin(6.283185307 * (9.177463e+09 * time + 0.541378)) + sin(6.283185307 * (9.242565e+09 * time + 0.453310)) + sin(6.283185307 * (9.269786e+09 * time + 0.338669)) +
+ sin(6.283185307 * (9.312898e+09 * time + 0.024409)) + sin(6.283185307 * (9.382322e+09 * time + 0.416684)) + sin(6.283185307 * (9.428530e+09 * time + 0.062322)) +
+ sin(6.283185307 * (9.467747e+09 * time + 0.138284)) + sin(6.283185307 * (9.506256e+09 * time + 0.259113)) + sin(6.283185307 * (9.591447e+09 * time + 0.397797)) +
+ sin(6.283185307 * (9.620054e+09 * time + 0.612445)) + sin(6.283185307 * (9.661676e+09 * time + 0.007477)) + sin(6.283185307 * (9.726435e+09 * time + 0.500900)) +
+ sin(6.283185307 * (9.782442e+09 * time + 0.438317)) + sin(6.283185307 * (9.834326e+09 * time + 0.731422)) + sin(6.283185307 * (9.861919e+09 * time + 0.495072)) +
+ sin(6.283185307 * (9.923941e+09 * time + 0.225062)) + sin(6.283185307 * (9.970612e+09 * time + 0.560407)))

* input level of each of the 160 decisions, in steps
VLADDER ladder 0 pwl(
+ 0.00n 1 4.20n 1 4.22n -1 9.20n -1 9.22n -2 14.20n -2 14.22n 1 19.20n 1
+ 19.22n -1 24.20n -1 24.22n 1 29.20n 1 29.22n 2 34.20n 2 34.22n -1 39.20n -1
+ 39.22n -1 44.20n -1 44.22n 0 49.20n 0 49.22n 2 54.20n 2 54.22n -2 59.20n -2
+ 59.22n 2 64.20n 2 64.22n 2 69.20n 2 69.22n 2 74.20n 2 74.22n 0 79.20n 0
+ 79.22n 2 84.20n 2 84.22n -1 89.20n -1 89.22n 2 94.20n 2 94.22n 0 99.20n 0
+ 99.22n -1 104.20n -1 104.22n 2 109.20n 2 109.22n 1 114.20n 1 114.22n 1 119.20n 1
+ 119.22n 2 124.20n 2 124.22n -2 129.20n -2 129.22n -2 134.20n -2 134.22n -2 139.20n -2
+ 139.22n 0 144.20n 0 144.22n -2 149.20n -2 149.22n 1 154.20n 1 154.22n -1 159.20n -1
+ 159.22n -2 164.20n -2 164.22n 0 169.20n 0 169.22n 0 174.20n 0 174.22n 1 179.20n 1
+ 179.22n -2 184.20n -2 184.22n 0 189.20n 0 189.22n 1 194.20n 1 194.22n 0 199.20n 0
+ 199.22n -2 204.20n -2 204.22n -2 209.20n -2 209.22n 1 214.20n 1 214.22n -1 219.20n -1
+ 219.22n -1 224.20n -1 224.22n 0 229.20n 0 229.22n 0 234.20n 0 234.22n -1 239.20n -1
+ 239.22n 0 244.20n 0 244.22n -1 249.20n -1 249.22n -2 254.20n -2 254.22n -2 259.20n -2
+ 259.22n -1 264.20n -1 264.22n 0 269.20n 0 269.22n 0 274.20n 0 274.22n 0 279.20n 0
+ 279.22n 0 284.20n 0 284.22n 2 289.20n 2 289.22n -1 294.20n -1 294.22n -2 299.20n -2
+ 299.22n -1 304.20n -1 304.22n 1 309.20n 1 309.22n 1 314.20n 1 314.22n 2 319.20n 2
+ 319.22n 2 324.20n 2 324.22n -1 329.20n -1 329.22n 1 334.20n 1 334.22n 2 339.20n 2
+ 339.22n 1 344.20n 1 344.22n -2 349.20n -2 349.22n 0 354.20n 0 354.22n 2 359.20n 2
+ 359.22n -1 364.20n -1 364.22n -2 369.20n -2 369.22n -2 374.20n -2 374.22n -1 379.20n -1
+ 379.22n 1 384.20n 1 384.22n 0 389.20n 0 389.22n -2 394.20n -2 394.22n -2 399.20n -2
+ 399.22n 0 404.20n 0 404.22n 1 409.20n 1 409.22n 0 414.20n 0 414.22n -2 419.20n -2
+ 419.22n -2 424.20n -2 424.22n 0 429.20n 0 429.22n 1 434.20n 1 434.22n 2 439.20n 2
+ 439.22n -1 444.20n -1 444.22n -1 449.20n -1 449.22n 1 454.20n 1 454.22n 2 459.20n 2
+ 459.22n 2 464.20n 2 464.22n 0 469.20n 0 469.22n 2 474.20n 2 474.22n 1 479.20n 1
+ 479.22n -2 484.20n -2 484.22n -2 489.20n -2 489.22n -1 494.20n -1 494.22n 2 499.20n 2
+ 499.22n -2 504.20n -2 504.22n 1 509.20n 1 509.22n -1 514.20n -1 514.22n 2 519.20n 2
+ 519.22n -1 524.20n -1 524.22n 2 529.20n 2 529.22n 1 534.20n 1 534.22n -1 539.20n -1
+ 539.22n -2 544.20n -2 544.22n 1 549.20n 1 549.22n 2 554.20n 2 554.22n 1 559.20n 1
+ 559.22n 2 564.20n 2 564.22n 0 569.20n 0 569.22n 0 574.20n 0 574.22n 1 579.20n 1
+ 579.22n 0 584.20n 0 584.22n 1 589.20n 1 589.22n -2 594.20n -2 594.22n 2 599.20n 2
+ 599.22n 1 604.20n 1 604.22n 2 609.20n 2 609.22n -1 614.20n -1 614.22n 2 619.20n 2
+ 619.22n 0 624.20n 0 624.22n -1 629.20n -1 629.22n 1 634.20n 1 634.22n -2 639.20n -2
+ 639.22n -2 644.20n -2 644.22n 2 649.20n 2 649.22n 1 654.20n 1 654.22n 0 659.20n 0
+ 659.22n 1 664.20n 1 664.22n 1 669.20n 1 669.22n -2 674.20n -2 674.22n -1 679.20n -1
+ 679.22n 1 684.20n 1 684.22n 0 689.20n 0 689.22n -1 694.20n -1 694.22n -1 699.20n -1
+ 699.22n 1 704.20n 1 704.22n 2 709.20n 2 709.22n -2 714.20n -2 714.22n -2 719.20n -2
+ 719.22n 1 724.20n 1 724.22n -1 729.20n -1 729.22n 0 734.20n 0 734.22n 2 739.20n 2
+ 739.22n 2 744.20n 2 744.22n 0 749.20n 0 749.22n 0 754.20n 0 754.22n -1 759.20n -1
+ 759.22n 2 764.20n 2 764.22n -1 769.20n -1 769.22n 0 774.20n 0 774.22n 2 779.20n 2
+ 779.22n -2 784.20n -2 784.22n -2 789.20n -2 789.22n -1 794.20n -1 794.22n 0)
