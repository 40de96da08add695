# Mismatch, 200 draws at tt

Written by `make mismatch200` (quefold/record.py) on 2026-12-24, work tree at dd0aca8. A commit name that ends in -dirty means that the tree held uncommitted changes.

## Worst case of each row

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\|, .dc zero-crossings of the interpolated fine signals, endpoint fit, extracted array | at most 0.5 | 0.050037 | LSB | tt | 0.050037 | 0.050037 | met on the schematic |
| largest \|INL\|, same sweep, endpoint fit, extracted array | at most 0.75 | 0.14269 | LSB | tt | 0.14269 | 0.14269 | met on the schematic |
| \|width of code 1 - mean code width\|, no mismatch, extracted array | at most 0.2 | 0.012694 | LSB | tt | 0.012694 | 0.012694 | met on the schematic |
| \|width of code 62 - mean code width\|, no mismatch, extracted array | at most 0.2 | 0.012694 | LSB | tt | 0.012694 | 0.012694 | met on the schematic |
| sigma of transition 1 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.081169 | LSB | tt, sigma of 200 samples | 0.081169 | 0.081169 | met on the schematic |
| sigma of transition 2 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077554 | LSB | tt, sigma of 200 samples | 0.077554 | 0.077554 | met on the schematic |
| sigma of transition 3 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.080563 | LSB | tt, sigma of 200 samples | 0.080563 | 0.080563 | met on the schematic |
| sigma of transition 4 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.084389 | LSB | tt, sigma of 200 samples | 0.084389 | 0.084389 | met on the schematic |
| sigma of transition 5 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.080161 | LSB | tt, sigma of 200 samples | 0.080161 | 0.080161 | met on the schematic |
| sigma of transition 6 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07498 | LSB | tt, sigma of 200 samples | 0.07498 | 0.07498 | met on the schematic |
| sigma of transition 7 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.075105 | LSB | tt, sigma of 200 samples | 0.075105 | 0.075105 | met on the schematic |
| sigma of transition 8 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.076946 | LSB | tt, sigma of 200 samples | 0.076946 | 0.076946 | met on the schematic |
| sigma of transition 9 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07321 | LSB | tt, sigma of 200 samples | 0.07321 | 0.07321 | met on the schematic |
| sigma of transition 10 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.068702 | LSB | tt, sigma of 200 samples | 0.068702 | 0.068702 | met on the schematic |
| sigma of transition 11 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070985 | LSB | tt, sigma of 200 samples | 0.070985 | 0.070985 | met on the schematic |
| sigma of transition 12 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074822 | LSB | tt, sigma of 200 samples | 0.074822 | 0.074822 | met on the schematic |
| sigma of transition 13 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071855 | LSB | tt, sigma of 200 samples | 0.071855 | 0.071855 | met on the schematic |
| sigma of transition 14 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07056 | LSB | tt, sigma of 200 samples | 0.07056 | 0.07056 | met on the schematic |
| sigma of transition 15 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.075644 | LSB | tt, sigma of 200 samples | 0.075644 | 0.075644 | met on the schematic |
| sigma of transition 16 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.080138 | LSB | tt, sigma of 200 samples | 0.080138 | 0.080138 | met on the schematic |
| sigma of transition 17 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.076313 | LSB | tt, sigma of 200 samples | 0.076313 | 0.076313 | met on the schematic |
| sigma of transition 18 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07387 | LSB | tt, sigma of 200 samples | 0.07387 | 0.07387 | met on the schematic |
| sigma of transition 19 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077768 | LSB | tt, sigma of 200 samples | 0.077768 | 0.077768 | met on the schematic |
| sigma of transition 20 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.081322 | LSB | tt, sigma of 200 samples | 0.081322 | 0.081322 | met on the schematic |
| sigma of transition 21 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077543 | LSB | tt, sigma of 200 samples | 0.077543 | 0.077543 | met on the schematic |
| sigma of transition 22 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.073098 | LSB | tt, sigma of 200 samples | 0.073098 | 0.073098 | met on the schematic |
| sigma of transition 23 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.073239 | LSB | tt, sigma of 200 samples | 0.073239 | 0.073239 | met on the schematic |
| sigma of transition 24 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.075048 | LSB | tt, sigma of 200 samples | 0.075048 | 0.075048 | met on the schematic |
| sigma of transition 25 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071979 | LSB | tt, sigma of 200 samples | 0.071979 | 0.071979 | met on the schematic |
| sigma of transition 26 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071675 | LSB | tt, sigma of 200 samples | 0.071675 | 0.071675 | met on the schematic |
| sigma of transition 27 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077917 | LSB | tt, sigma of 200 samples | 0.077917 | 0.077917 | met on the schematic |
| sigma of transition 28 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.082924 | LSB | tt, sigma of 200 samples | 0.082924 | 0.082924 | met on the schematic |
| sigma of transition 29 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077431 | LSB | tt, sigma of 200 samples | 0.077431 | 0.077431 | met on the schematic |
| sigma of transition 30 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.072343 | LSB | tt, sigma of 200 samples | 0.072343 | 0.072343 | met on the schematic |
| sigma of transition 31 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.076536 | LSB | tt, sigma of 200 samples | 0.076536 | 0.076536 | met on the schematic |
| sigma of transition 32 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.081235 | LSB | tt, sigma of 200 samples | 0.081235 | 0.081235 | met on the schematic |
| sigma of transition 33 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.078139 | LSB | tt, sigma of 200 samples | 0.078139 | 0.078139 | met on the schematic |
| sigma of transition 34 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074674 | LSB | tt, sigma of 200 samples | 0.074674 | 0.074674 | met on the schematic |
| sigma of transition 35 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.079646 | LSB | tt, sigma of 200 samples | 0.079646 | 0.079646 | met on the schematic |
| sigma of transition 36 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.084486 | LSB | tt, sigma of 200 samples | 0.084486 | 0.084486 | met on the schematic |
| sigma of transition 37 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.081211 | LSB | tt, sigma of 200 samples | 0.081211 | 0.081211 | met on the schematic |
| sigma of transition 38 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077559 | LSB | tt, sigma of 200 samples | 0.077559 | 0.077559 | met on the schematic |
| sigma of transition 39 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.080007 | LSB | tt, sigma of 200 samples | 0.080007 | 0.080007 | met on the schematic |
| sigma of transition 40 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.082272 | LSB | tt, sigma of 200 samples | 0.082272 | 0.082272 | met on the schematic |
| sigma of transition 41 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.076318 | LSB | tt, sigma of 200 samples | 0.076318 | 0.076318 | met on the schematic |
| sigma of transition 42 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070648 | LSB | tt, sigma of 200 samples | 0.070648 | 0.070648 | met on the schematic |
| sigma of transition 43 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.073157 | LSB | tt, sigma of 200 samples | 0.073157 | 0.073157 | met on the schematic |
| sigma of transition 44 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077766 | LSB | tt, sigma of 200 samples | 0.077766 | 0.077766 | met on the schematic |
| sigma of transition 45 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074867 | LSB | tt, sigma of 200 samples | 0.074867 | 0.074867 | met on the schematic |
| sigma of transition 46 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071732 | LSB | tt, sigma of 200 samples | 0.071732 | 0.071732 | met on the schematic |
| sigma of transition 47 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.072944 | LSB | tt, sigma of 200 samples | 0.072944 | 0.072944 | met on the schematic |
| sigma of transition 48 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074615 | LSB | tt, sigma of 200 samples | 0.074615 | 0.074615 | met on the schematic |
| sigma of transition 49 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070922 | LSB | tt, sigma of 200 samples | 0.070922 | 0.070922 | met on the schematic |
| sigma of transition 50 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070139 | LSB | tt, sigma of 200 samples | 0.070139 | 0.070139 | met on the schematic |
| sigma of transition 51 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077026 | LSB | tt, sigma of 200 samples | 0.077026 | 0.077026 | met on the schematic |
| sigma of transition 52 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.082632 | LSB | tt, sigma of 200 samples | 0.082632 | 0.082632 | met on the schematic |
| sigma of transition 53 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.078243 | LSB | tt, sigma of 200 samples | 0.078243 | 0.078243 | met on the schematic |
| sigma of transition 54 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074536 | LSB | tt, sigma of 200 samples | 0.074536 | 0.074536 | met on the schematic |
| sigma of transition 55 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.078562 | LSB | tt, sigma of 200 samples | 0.078562 | 0.078562 | met on the schematic |
| sigma of transition 56 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.081782 | LSB | tt, sigma of 200 samples | 0.081782 | 0.081782 | met on the schematic |
| sigma of transition 57 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.075277 | LSB | tt, sigma of 200 samples | 0.075277 | 0.075277 | met on the schematic |
| sigma of transition 58 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.068203 | LSB | tt, sigma of 200 samples | 0.068203 | 0.068203 | met on the schematic |
| sigma of transition 59 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069927 | LSB | tt, sigma of 200 samples | 0.069927 | 0.069927 | met on the schematic |
| sigma of transition 60 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074518 | LSB | tt, sigma of 200 samples | 0.074518 | 0.074518 | met on the schematic |
| sigma of transition 61 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074141 | LSB | tt, sigma of 200 samples | 0.074141 | 0.074141 | met on the schematic |
| sigma of transition 62 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.075445 | LSB | tt, sigma of 200 samples | 0.075445 | 0.075445 | met on the schematic |
| sigma of transition 63 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.083258 | LSB | tt, sigma of 200 samples | 0.083258 | 0.083258 | met on the schematic |
| fine comparator (amplifier and latch) input-referred offset, sigma over 20 fixed-seed draws, driven through 2 kohm at the ring's common mode | at most 2.5 | 1.1053 | mV | tt, sigma of 200 samples | 1.1053 | 1.1053 | met on the schematic |
| fine comparator systematic offset without mismatch, to the ramp's 0.2 mV step | at most 0.5 | 0.1 | mV | tt | 0.1 | 0.1 | met on the schematic |
| largest \|DNL\| from the .dc zero-crossings at the second amplifier stage's outputs, after the offset averaging, endpoint fit, no mismatch | at most 0.5 | 0.03839 | LSB | tt | 0.03839 | 0.03839 | met on the schematic |
| largest \|INL\| at the second amplifier stage's outputs, same sweep, endpoint fit, no mismatch | at most 0.75 | 0.080706 | LSB | tt | 0.080706 | 0.080706 | met on the schematic |
| \|width of code 1 - mean code width\| at the second amplifier stage's outputs, no mismatch | at most 0.2 | 0.03839 | LSB | tt | 0.03839 | 0.03839 | met on the schematic |
| \|width of code 62 - mean code width\| at the second amplifier stage's outputs, no mismatch | at most 0.2 | 0.03839 | LSB | tt | 0.03839 | 0.03839 | met on the schematic |

## Each corner

| row | unit | tt | tt, sigma of 200 samples |
|---|---|---|---|
| dnl | LSB | 0.0500374 |  |
| inl | LSB | 0.14269 |  |
| first_code_width | LSB | 0.0126938 |  |
| last_code_width | LSB | 0.0126938 |  |
| mismatch_t01 | LSB |  | 0.08116873064986867 |
| mismatch_t02 | LSB |  | 0.07755351942939176 |
| mismatch_t03 | LSB |  | 0.0805627531916549 |
| mismatch_t04 | LSB |  | 0.08438915737420967 |
| mismatch_t05 | LSB |  | 0.08016124229978569 |
| mismatch_t06 | LSB |  | 0.07497966910512516 |
| mismatch_t07 | LSB |  | 0.07510496964528532 |
| mismatch_t08 | LSB |  | 0.076946428952053 |
| mismatch_t09 | LSB |  | 0.07321042175913453 |
| mismatch_t10 | LSB |  | 0.06870192198352496 |
| mismatch_t11 | LSB |  | 0.07098492049540132 |
| mismatch_t12 | LSB |  | 0.07482200076932899 |
| mismatch_t13 | LSB |  | 0.07185450198380942 |
| mismatch_t14 | LSB |  | 0.07055984542014385 |
| mismatch_t15 | LSB |  | 0.07564433753052723 |
| mismatch_t16 | LSB |  | 0.0801384917174412 |
| mismatch_t17 | LSB |  | 0.07631317834475417 |
| mismatch_t18 | LSB |  | 0.07387012627786387 |
| mismatch_t19 | LSB |  | 0.0777680311206257 |
| mismatch_t20 | LSB |  | 0.08132244057244209 |
| mismatch_t21 | LSB |  | 0.07754256503057783 |
| mismatch_t22 | LSB |  | 0.07309801931696663 |
| mismatch_t23 | LSB |  | 0.073238863192086 |
| mismatch_t24 | LSB |  | 0.07504792904555953 |
| mismatch_t25 | LSB |  | 0.0719785092321229 |
| mismatch_t26 | LSB |  | 0.07167454539838851 |
| mismatch_t27 | LSB |  | 0.0779173213602402 |
| mismatch_t28 | LSB |  | 0.08292444427968121 |
| mismatch_t29 | LSB |  | 0.07743050740434484 |
| mismatch_t30 | LSB |  | 0.07234258952767376 |
| mismatch_t31 | LSB |  | 0.07653581489064398 |
| mismatch_t32 | LSB |  | 0.08123536137815586 |
| mismatch_t33 | LSB |  | 0.07813895262278563 |
| mismatch_t34 | LSB |  | 0.07467438525653024 |
| mismatch_t35 | LSB |  | 0.07964619378900302 |
| mismatch_t36 | LSB |  | 0.08448640251916535 |
| mismatch_t37 | LSB |  | 0.08121094543376424 |
| mismatch_t38 | LSB |  | 0.07755855047630751 |
| mismatch_t39 | LSB |  | 0.08000684249930885 |
| mismatch_t40 | LSB |  | 0.08227174966073757 |
| mismatch_t41 | LSB |  | 0.0763180652657609 |
| mismatch_t42 | LSB |  | 0.07064832283996578 |
| mismatch_t43 | LSB |  | 0.07315734475957818 |
| mismatch_t44 | LSB |  | 0.0777662582667232 |
| mismatch_t45 | LSB |  | 0.07486734689360698 |
| mismatch_t46 | LSB |  | 0.07173196242301047 |
| mismatch_t47 | LSB |  | 0.07294419655450336 |
| mismatch_t48 | LSB |  | 0.07461503941602737 |
| mismatch_t49 | LSB |  | 0.07092215290181911 |
| mismatch_t50 | LSB |  | 0.07013920926200128 |
| mismatch_t51 | LSB |  | 0.0770257549596739 |
| mismatch_t52 | LSB |  | 0.08263216239949825 |
| mismatch_t53 | LSB |  | 0.07824341375003747 |
| mismatch_t54 | LSB |  | 0.07453585537952478 |
| mismatch_t55 | LSB |  | 0.07856215392199752 |
| mismatch_t56 | LSB |  | 0.08178150893176384 |
| mismatch_t57 | LSB |  | 0.07527696515398398 |
| mismatch_t58 | LSB |  | 0.06820324841473213 |
| mismatch_t59 | LSB |  | 0.06992667180848504 |
| mismatch_t60 | LSB |  | 0.07451772385545517 |
| mismatch_t61 | LSB |  | 0.07414085747931397 |
| mismatch_t62 | LSB |  | 0.07544545370514219 |
| mismatch_t63 | LSB |  | 0.08325782566050006 |
| comparator_offset_sigma | mV |  | 1.1052906118679453 |
| comparator_offset_nominal | mV | 0.1 |  |
| amplified_dnl | LSB | 0.0383904 |  |
| amplified_inl | LSB | 0.0807056 |  |
| amplified_first_code_width | LSB | 0.0383904 |  |
| amplified_last_code_width | LSB | 0.0383904 |  |

## Figures that the post scripts printed

### static

| figure | tt | mean of 200 samples | sigma of 200 samples |
|---|---|---|---|
| dnl_max_lsb | 0.0500374 | 0.0896672 | 0.0120371 |
| inl_max_lsb | 0.14269 | 0.253146 | 0.0669529 |
| inl_rms_lsb | 0.0652175 | 0.11011 | 0.030535 |
| first_width_err_lsb | 0.0126938 | 0.023108 | 0.0173717 |
| last_width_err_lsb | 0.0126938 | 0.0230769 | 0.0169744 |
| abs_err_max_lsb | 0.274133 | 0.325571 | 0.0555779 |
| gain_err_pct | -0.884302 | -0.85684 | 0.185298 |
| slope_min_vv | 0.90109 | 0.880094 | 0.0207041 |
| slope_max_vv | 1.08249 | 1.09501 | 0.02489 |
| cm_shift_lsb | 0.0545898 | 0.0606422 | 0.00644526 |
| t01_lsb | 0.274133 | 0.264699 | 0.0811687 |
| t02_lsb | 0.252709 | 0.245732 | 0.0775535 |
| t03_lsb | 0.195586 | 0.190629 | 0.0805628 |
| t04_lsb | 0.197 | 0.19314 | 0.0843892 |
| t05_lsb | 0.204127 | 0.199478 | 0.0801612 |
| t06_lsb | 0.145689 | 0.139572 | 0.0749797 |
| t07_lsb | 0.0905953 | 0.0825975 | 0.075105 |
| t08_lsb | 0.107966 | 0.0994622 | 0.0769464 |
| t09_lsb | 0.125839 | 0.117621 | 0.0732104 |
| t10_lsb | 0.0826015 | 0.0764527 | 0.0687019 |
| t11_lsb | 0.0442747 | 0.0403514 | 0.0709849 |
| t12_lsb | 0.076 | 0.0737187 | 0.074822 |
| t13_lsb | 0.107904 | 0.10593 | 0.0718545 |
| t14_lsb | 0.0775548 | 0.0762833 | 0.0705598 |
| t15_lsb | 0.0496359 | 0.0492671 | 0.0756443 |
| t16_lsb | 0.0882348 | 0.0879687 | 0.0801385 |
| t17_lsb | 0.128014 | 0.127953 | 0.0763132 |
| t18_lsb | 0.101883 | 0.102425 | 0.0738701 |
| t19_lsb | 0.0737121 | 0.0742319 | 0.077768 |
| t20_lsb | 0.108299 | 0.108093 | 0.0813224 |
| t21_lsb | 0.144679 | 0.142945 | 0.0775426 |
| t22_lsb | 0.112999 | 0.108816 | 0.073098 |
| t23_lsb | 0.0763233 | 0.0692764 | 0.0732389 |
| t24_lsb | 0.0998236 | 0.0913765 | 0.0750479 |
| t25_lsb | 0.129835 | 0.1205 | 0.0719785 |
| t26_lsb | 0.0915662 | 0.0830742 | 0.0716745 |
| t27_lsb | 0.0482899 | 0.0411976 | 0.0779173 |
| t28_lsb | 0.0652536 | 0.0599414 | 0.0829244 |
| t29_lsb | 0.0838283 | 0.0807727 | 0.0774305 |
| t30_lsb | 0.0365751 | 0.0364229 | 0.0723426 |
| t31_lsb | -0.0129023 | -0.0108266 | 0.0765358 |
| t32_lsb | -4.64018e-13 | 0.00183061 | 0.0812354 |
| t33_lsb | 0.0129023 | 0.0139725 | 0.078139 |
| t34_lsb | -0.0365751 | -0.0361919 | 0.0746744 |
| t35_lsb | -0.0838283 | -0.0847083 | 0.0796462 |
| t36_lsb | -0.0652536 | -0.0676221 | 0.0844864 |
| t37_lsb | -0.0482899 | -0.0515191 | 0.0812109 |
| t38_lsb | -0.0915662 | -0.0950908 | 0.0775586 |
| t39_lsb | -0.129835 | -0.133841 | 0.0800068 |
| t40_lsb | -0.0998236 | -0.104052 | 0.0822717 |
| t41_lsb | -0.0763233 | -0.0839978 | 0.0763181 |
| t42_lsb | -0.112999 | -0.12406 | 0.0706483 |
| t43_lsb | -0.144679 | -0.158778 | 0.0731573 |
| t44_lsb | -0.108299 | -0.123875 | 0.0777663 |
| t45_lsb | -0.0737121 | -0.0880225 | 0.0748673 |
| t46_lsb | -0.101883 | -0.113071 | 0.071732 |
| t47_lsb | -0.128014 | -0.135589 | 0.0729442 |
| t48_lsb | -0.0882348 | -0.0935796 | 0.074615 |
| t49_lsb | -0.0496359 | -0.0531513 | 0.0709222 |
| t50_lsb | -0.0775548 | -0.0785606 | 0.0701392 |
| t51_lsb | -0.107904 | -0.106826 | 0.0770258 |
| t52_lsb | -0.076 | -0.073655 | 0.0826322 |
| t53_lsb | -0.0442747 | -0.0415926 | 0.0782434 |
| t54_lsb | -0.0826015 | -0.0796504 | 0.0745359 |
| t55_lsb | -0.125839 | -0.123275 | 0.0785622 |
| t56_lsb | -0.107966 | -0.10542 | 0.0817815 |
| t57_lsb | -0.0905953 | -0.0880774 | 0.075277 |
| t58_lsb | -0.145689 | -0.142513 | 0.0682032 |
| t59_lsb | -0.204127 | -0.200386 | 0.0699267 |
| t60_lsb | -0.197 | -0.192563 | 0.0745177 |
| t61_lsb | -0.195586 | -0.190598 | 0.0741409 |
| t62_lsb | -0.252709 | -0.246576 | 0.0754455 |
| t63_lsb | -0.274133 | -0.266542 | 0.0832578 |
| amp_dnl_max_lsb | 0.0383904 | 0.195255 | 0.044137 |
| amp_inl_max_lsb | 0.0807056 | 0.334621 | 0.0862532 |
| amp_inl_rms_lsb | 0.0444055 | 0.144017 | 0.0420512 |
| amp_first_width_err_lsb | 0.0383904 | 0.0785045 | 0.0559013 |
| amp_last_width_err_lsb | 0.0383904 | 0.0765021 | 0.0628458 |
| amp_abs_err_max_lsb | 0.250994 | 0.379567 | 0.0598541 |
| amp_gain_err_pct | -0.709587 | -0.701316 | 0.240212 |
| amp_t01_lsb | 0.219972 | 0.218006 | 0.113743 |
| amp_t02_lsb | 0.250994 | 0.246483 | 0.106026 |
| amp_t03_lsb | 0.23805 | 0.237327 | 0.109699 |
| amp_t04_lsb | 0.200236 | 0.199211 | 0.107127 |
| amp_t05_lsb | 0.164601 | 0.167548 | 0.108576 |
| amp_t06_lsb | 0.145574 | 0.143572 | 0.112477 |
| amp_t07_lsb | 0.129442 | 0.122002 | 0.104903 |
| amp_t08_lsb | 0.103856 | 0.101373 | 0.105135 |
| amp_t09_lsb | 0.0830721 | 0.0724832 | 0.10373 |
| amp_t10_lsb | 0.0814734 | 0.0864199 | 0.0954233 |
| amp_t11_lsb | 0.0835924 | 0.0798119 | 0.101664 |
| amp_t12_lsb | 0.073629 | 0.0679037 | 0.108134 |
| amp_t13_lsb | 0.0663567 | 0.0559976 | 0.106925 |
| amp_t14_lsb | 0.0776641 | 0.0801681 | 0.104263 |
| amp_t15_lsb | 0.090857 | 0.0940876 | 0.113421 |
| amp_t16_lsb | 0.0888219 | 0.0920136 | 0.109296 |
| amp_t17_lsb | 0.0873364 | 0.0806151 | 0.107577 |
| amp_t18_lsb | 0.101812 | 0.099385 | 0.10361 |
| amp_t19_lsb | 0.115111 | 0.110984 | 0.107328 |
| amp_t20_lsb | 0.110751 | 0.105964 | 0.10934 |
| amp_t21_lsb | 0.105402 | 0.0944603 | 0.109051 |
| amp_t22_lsb | 0.114369 | 0.105926 | 0.105967 |
| amp_t23_lsb | 0.120064 | 0.11368 | 0.102587 |
| amp_t24_lsb | 0.107038 | 0.0931158 | 0.103392 |
| amp_t25_lsb | 0.0930182 | 0.086737 | 0.111045 |
| amp_t26_lsb | 0.0927903 | 0.0737034 | 0.104644 |
| amp_t27_lsb | 0.0894805 | 0.0831112 | 0.111334 |
| amp_t28_lsb | 0.0677474 | 0.0660294 | 0.121261 |
| amp_t29_lsb | 0.04478 | 0.0498108 | 0.119231 |
| amp_t30_lsb | 0.0363404 | 0.0322453 | 0.108677 |
| amp_t31_lsb | 0.0265662 | 0.0245634 | 0.112858 |
| amp_t32_lsb | -3.62765e-13 | -0.0013411 | 0.109025 |
| amp_t33_lsb | -0.0265662 | -0.0186566 | 0.103557 |
| amp_t34_lsb | -0.0363404 | -0.0332258 | 0.0999333 |
| amp_t35_lsb | -0.04478 | -0.0409223 | 0.108147 |
| amp_t36_lsb | -0.0677474 | -0.0663862 | 0.109175 |
| amp_t37_lsb | -0.0894805 | -0.0847687 | 0.110152 |
| amp_t38_lsb | -0.0927903 | -0.0921314 | 0.104313 |
| amp_t39_lsb | -0.0930182 | -0.0971732 | 0.107929 |
| amp_t40_lsb | -0.107038 | -0.106669 | 0.104944 |
| amp_t41_lsb | -0.120064 | -0.130749 | 0.105769 |
| amp_t42_lsb | -0.114369 | -0.114234 | 0.095336 |
| amp_t43_lsb | -0.105402 | -0.118763 | 0.0996923 |
| amp_t44_lsb | -0.110751 | -0.128465 | 0.111091 |
| amp_t45_lsb | -0.115111 | -0.137423 | 0.112588 |
| amp_t46_lsb | -0.101812 | -0.10904 | 0.104215 |
| amp_t47_lsb | -0.0873364 | -0.0912514 | 0.10879 |
| amp_t48_lsb | -0.0888219 | -0.0908406 | 0.106807 |
| amp_t49_lsb | -0.090857 | -0.101175 | 0.108409 |
| amp_t50_lsb | -0.0776641 | -0.0820075 | 0.102152 |
| amp_t51_lsb | -0.0663567 | -0.0703157 | 0.110688 |
| amp_t52_lsb | -0.073629 | -0.0763776 | 0.106716 |
| amp_t53_lsb | -0.0835924 | -0.0905558 | 0.113052 |
| amp_t54_lsb | -0.0814734 | -0.0826371 | 0.110155 |
| amp_t55_lsb | -0.0830721 | -0.079288 | 0.105534 |
| amp_t56_lsb | -0.103856 | -0.106051 | 0.102898 |
| amp_t57_lsb | -0.129442 | -0.123582 | 0.106826 |
| amp_t58_lsb | -0.145574 | -0.153231 | 0.096568 |
| amp_t59_lsb | -0.164601 | -0.160314 | 0.0969988 |
| amp_t60_lsb | -0.200236 | -0.192713 | 0.10542 |
| amp_t61_lsb | -0.23805 | -0.225205 | 0.106897 |
| amp_t62_lsb | -0.250994 | -0.248996 | 0.107705 |
| amp_t63_lsb | -0.219972 | -0.21681 | 0.124772 |
