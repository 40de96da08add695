# Mismatch, 200 draws at tt

Written by `make mismatch200` (quefold/record.py) on 2026-12-22, work tree at 9617704. A commit name that ends in -dirty means that the tree held uncommitted changes.

## Worst case of each row

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest \|DNL\|, .dc zero-crossings of the interpolated fine signals, endpoint fit, extracted array | at most 0.5 | 0.14856 | LSB | tt | 0.14856 | 0.14856 | met on the schematic |
| largest \|INL\|, same sweep, endpoint fit, extracted array | at most 0.75 | 0.23322 | LSB | tt | 0.23322 | 0.23322 | met on the schematic |
| \|width of code 1 - mean code width\|, no mismatch, extracted array | at most 0.2 | 0.13712 | LSB | tt | 0.13712 | 0.13712 | met on the schematic |
| \|width of code 62 - mean code width\|, no mismatch, extracted array | at most 0.2 | 0.13712 | LSB | tt | 0.13712 | 0.13712 | met on the schematic |
| sigma of transition 1 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.077849 | LSB | tt, sigma of 200 samples | 0.077849 | 0.077849 | met on the schematic |
| sigma of transition 2 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070806 | LSB | tt, sigma of 200 samples | 0.070806 | 0.070806 | met on the schematic |
| sigma of transition 3 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071051 | LSB | tt, sigma of 200 samples | 0.071051 | 0.071051 | met on the schematic |
| sigma of transition 4 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071462 | LSB | tt, sigma of 200 samples | 0.071462 | 0.071462 | met on the schematic |
| sigma of transition 5 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07145 | LSB | tt, sigma of 200 samples | 0.07145 | 0.07145 | met on the schematic |
| sigma of transition 6 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.068973 | LSB | tt, sigma of 200 samples | 0.068973 | 0.068973 | met on the schematic |
| sigma of transition 7 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070822 | LSB | tt, sigma of 200 samples | 0.070822 | 0.070822 | met on the schematic |
| sigma of transition 8 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070758 | LSB | tt, sigma of 200 samples | 0.070758 | 0.070758 | met on the schematic |
| sigma of transition 9 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069021 | LSB | tt, sigma of 200 samples | 0.069021 | 0.069021 | met on the schematic |
| sigma of transition 10 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.066124 | LSB | tt, sigma of 200 samples | 0.066124 | 0.066124 | met on the schematic |
| sigma of transition 11 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069333 | LSB | tt, sigma of 200 samples | 0.069333 | 0.069333 | met on the schematic |
| sigma of transition 12 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07138 | LSB | tt, sigma of 200 samples | 0.07138 | 0.07138 | met on the schematic |
| sigma of transition 13 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070581 | LSB | tt, sigma of 200 samples | 0.070581 | 0.070581 | met on the schematic |
| sigma of transition 14 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.067197 | LSB | tt, sigma of 200 samples | 0.067197 | 0.067197 | met on the schematic |
| sigma of transition 15 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.067588 | LSB | tt, sigma of 200 samples | 0.067588 | 0.067588 | met on the schematic |
| sigma of transition 16 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069243 | LSB | tt, sigma of 200 samples | 0.069243 | 0.069243 | met on the schematic |
| sigma of transition 17 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.068872 | LSB | tt, sigma of 200 samples | 0.068872 | 0.068872 | met on the schematic |
| sigma of transition 18 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.067302 | LSB | tt, sigma of 200 samples | 0.067302 | 0.067302 | met on the schematic |
| sigma of transition 19 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069285 | LSB | tt, sigma of 200 samples | 0.069285 | 0.069285 | met on the schematic |
| sigma of transition 20 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070177 | LSB | tt, sigma of 200 samples | 0.070177 | 0.070177 | met on the schematic |
| sigma of transition 21 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.068036 | LSB | tt, sigma of 200 samples | 0.068036 | 0.068036 | met on the schematic |
| sigma of transition 22 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.066448 | LSB | tt, sigma of 200 samples | 0.066448 | 0.066448 | met on the schematic |
| sigma of transition 23 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069561 | LSB | tt, sigma of 200 samples | 0.069561 | 0.069561 | met on the schematic |
| sigma of transition 24 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071619 | LSB | tt, sigma of 200 samples | 0.071619 | 0.071619 | met on the schematic |
| sigma of transition 25 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071967 | LSB | tt, sigma of 200 samples | 0.071967 | 0.071967 | met on the schematic |
| sigma of transition 26 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07157 | LSB | tt, sigma of 200 samples | 0.07157 | 0.07157 | met on the schematic |
| sigma of transition 27 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074291 | LSB | tt, sigma of 200 samples | 0.074291 | 0.074291 | met on the schematic |
| sigma of transition 28 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.073995 | LSB | tt, sigma of 200 samples | 0.073995 | 0.073995 | met on the schematic |
| sigma of transition 29 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.072589 | LSB | tt, sigma of 200 samples | 0.072589 | 0.072589 | met on the schematic |
| sigma of transition 30 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069697 | LSB | tt, sigma of 200 samples | 0.069697 | 0.069697 | met on the schematic |
| sigma of transition 31 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071159 | LSB | tt, sigma of 200 samples | 0.071159 | 0.071159 | met on the schematic |
| sigma of transition 32 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070855 | LSB | tt, sigma of 200 samples | 0.070855 | 0.070855 | met on the schematic |
| sigma of transition 33 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.068802 | LSB | tt, sigma of 200 samples | 0.068802 | 0.068802 | met on the schematic |
| sigma of transition 34 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.065833 | LSB | tt, sigma of 200 samples | 0.065833 | 0.065833 | met on the schematic |
| sigma of transition 35 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070506 | LSB | tt, sigma of 200 samples | 0.070506 | 0.070506 | met on the schematic |
| sigma of transition 36 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071241 | LSB | tt, sigma of 200 samples | 0.071241 | 0.071241 | met on the schematic |
| sigma of transition 37 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071011 | LSB | tt, sigma of 200 samples | 0.071011 | 0.071011 | met on the schematic |
| sigma of transition 38 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.066532 | LSB | tt, sigma of 200 samples | 0.066532 | 0.066532 | met on the schematic |
| sigma of transition 39 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.066795 | LSB | tt, sigma of 200 samples | 0.066795 | 0.066795 | met on the schematic |
| sigma of transition 40 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.06755 | LSB | tt, sigma of 200 samples | 0.06755 | 0.06755 | met on the schematic |
| sigma of transition 41 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.067289 | LSB | tt, sigma of 200 samples | 0.067289 | 0.067289 | met on the schematic |
| sigma of transition 42 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.067425 | LSB | tt, sigma of 200 samples | 0.067425 | 0.067425 | met on the schematic |
| sigma of transition 43 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071377 | LSB | tt, sigma of 200 samples | 0.071377 | 0.071377 | met on the schematic |
| sigma of transition 44 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.072909 | LSB | tt, sigma of 200 samples | 0.072909 | 0.072909 | met on the schematic |
| sigma of transition 45 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071854 | LSB | tt, sigma of 200 samples | 0.071854 | 0.071854 | met on the schematic |
| sigma of transition 46 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.067535 | LSB | tt, sigma of 200 samples | 0.067535 | 0.067535 | met on the schematic |
| sigma of transition 47 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070334 | LSB | tt, sigma of 200 samples | 0.070334 | 0.070334 | met on the schematic |
| sigma of transition 48 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071878 | LSB | tt, sigma of 200 samples | 0.071878 | 0.071878 | met on the schematic |
| sigma of transition 49 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.071562 | LSB | tt, sigma of 200 samples | 0.071562 | 0.071562 | met on the schematic |
| sigma of transition 50 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069125 | LSB | tt, sigma of 200 samples | 0.069125 | 0.069125 | met on the schematic |
| sigma of transition 51 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.070571 | LSB | tt, sigma of 200 samples | 0.070571 | 0.070571 | met on the schematic |
| sigma of transition 52 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07134 | LSB | tt, sigma of 200 samples | 0.07134 | 0.07134 | met on the schematic |
| sigma of transition 53 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.069449 | LSB | tt, sigma of 200 samples | 0.069449 | 0.069449 | met on the schematic |
| sigma of transition 54 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.065177 | LSB | tt, sigma of 200 samples | 0.065177 | 0.065177 | met on the schematic |
| sigma of transition 55 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.065444 | LSB | tt, sigma of 200 samples | 0.065444 | 0.065444 | met on the schematic |
| sigma of transition 56 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.064974 | LSB | tt, sigma of 200 samples | 0.064974 | 0.064974 | met on the schematic |
| sigma of transition 57 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.065031 | LSB | tt, sigma of 200 samples | 0.065031 | 0.065031 | met on the schematic |
| sigma of transition 58 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.066226 | LSB | tt, sigma of 200 samples | 0.066226 | 0.066226 | met on the schematic |
| sigma of transition 59 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.0723 | LSB | tt, sigma of 200 samples | 0.0723 | 0.0723 | met on the schematic |
| sigma of transition 60 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.075056 | LSB | tt, sigma of 200 samples | 0.075056 | 0.075056 | met on the schematic |
| sigma of transition 61 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.074352 | LSB | tt, sigma of 200 samples | 0.074352 | 0.074352 | met on the schematic |
| sigma of transition 62 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.07662 | LSB | tt, sigma of 200 samples | 0.07662 | 0.07662 | met on the schematic |
| sigma of transition 63 over 20 fixed-seed draws, transistors at typical (3 sigma <= 0.5 LSB) | at most 0.1666666 | 0.085297 | LSB | tt, sigma of 200 samples | 0.085297 | 0.085297 | met on the schematic |
| fine comparator (amplifier and latch) input-referred offset, sigma over 20 fixed-seed draws, driven through 2 kohm at the ring's common mode | at most 2.5 | 2.265 | mV | tt, sigma of 200 samples | 2.265 | 2.265 | met on the schematic |
| fine comparator systematic offset without mismatch, to the ramp's 0.1 mV step | at most 0.5 | 0.1 | mV | tt | 0.1 | 0.1 | met on the schematic |

## Each corner

| row | unit | tt | tt, sigma of 200 samples |
|---|---|---|---|
| dnl | LSB | 0.148562 |  |
| inl | LSB | 0.23322 |  |
| first_code_width | LSB | 0.137122 |  |
| last_code_width | LSB | 0.137122 |  |
| mismatch_t01 | LSB |  | 0.07784887469734449 |
| mismatch_t02 | LSB |  | 0.0708056353002816 |
| mismatch_t03 | LSB |  | 0.07105123694309971 |
| mismatch_t04 | LSB |  | 0.07146188476860514 |
| mismatch_t05 | LSB |  | 0.07144998303837577 |
| mismatch_t06 | LSB |  | 0.0689732648212232 |
| mismatch_t07 | LSB |  | 0.07082234890574708 |
| mismatch_t08 | LSB |  | 0.0707584578114274 |
| mismatch_t09 | LSB |  | 0.0690208702212813 |
| mismatch_t10 | LSB |  | 0.06612351285911032 |
| mismatch_t11 | LSB |  | 0.06933337876399094 |
| mismatch_t12 | LSB |  | 0.07137997560757427 |
| mismatch_t13 | LSB |  | 0.07058090178543747 |
| mismatch_t14 | LSB |  | 0.06719711343772339 |
| mismatch_t15 | LSB |  | 0.06758812496889458 |
| mismatch_t16 | LSB |  | 0.06924254587474246 |
| mismatch_t17 | LSB |  | 0.0688715631771865 |
| mismatch_t18 | LSB |  | 0.06730230396217297 |
| mismatch_t19 | LSB |  | 0.06928528816137881 |
| mismatch_t20 | LSB |  | 0.07017663795067337 |
| mismatch_t21 | LSB |  | 0.06803636338479296 |
| mismatch_t22 | LSB |  | 0.06644841862990065 |
| mismatch_t23 | LSB |  | 0.06956120613663348 |
| mismatch_t24 | LSB |  | 0.07161857014256147 |
| mismatch_t25 | LSB |  | 0.07196688555537702 |
| mismatch_t26 | LSB |  | 0.07157045110020306 |
| mismatch_t27 | LSB |  | 0.07429117347876839 |
| mismatch_t28 | LSB |  | 0.07399490940755171 |
| mismatch_t29 | LSB |  | 0.07258946914288134 |
| mismatch_t30 | LSB |  | 0.06969697121453557 |
| mismatch_t31 | LSB |  | 0.0711591796926996 |
| mismatch_t32 | LSB |  | 0.07085518969114336 |
| mismatch_t33 | LSB |  | 0.06880201682753079 |
| mismatch_t34 | LSB |  | 0.06583301231531485 |
| mismatch_t35 | LSB |  | 0.07050566255242761 |
| mismatch_t36 | LSB |  | 0.07124104143259377 |
| mismatch_t37 | LSB |  | 0.07101138341060742 |
| mismatch_t38 | LSB |  | 0.06653172559210796 |
| mismatch_t39 | LSB |  | 0.06679510725623193 |
| mismatch_t40 | LSB |  | 0.0675500487487041 |
| mismatch_t41 | LSB |  | 0.06728893087282033 |
| mismatch_t42 | LSB |  | 0.06742522258709564 |
| mismatch_t43 | LSB |  | 0.07137686123514546 |
| mismatch_t44 | LSB |  | 0.07290874202612571 |
| mismatch_t45 | LSB |  | 0.07185428824556465 |
| mismatch_t46 | LSB |  | 0.06753453956572464 |
| mismatch_t47 | LSB |  | 0.0703343747020098 |
| mismatch_t48 | LSB |  | 0.07187774521008289 |
| mismatch_t49 | LSB |  | 0.07156172257012253 |
| mismatch_t50 | LSB |  | 0.06912505398730227 |
| mismatch_t51 | LSB |  | 0.07057074562452138 |
| mismatch_t52 | LSB |  | 0.07134046203986197 |
| mismatch_t53 | LSB |  | 0.0694494521562112 |
| mismatch_t54 | LSB |  | 0.06517710728190669 |
| mismatch_t55 | LSB |  | 0.06544439056857576 |
| mismatch_t56 | LSB |  | 0.06497407621112695 |
| mismatch_t57 | LSB |  | 0.0650313147211935 |
| mismatch_t58 | LSB |  | 0.06622590448981706 |
| mismatch_t59 | LSB |  | 0.07230047280844978 |
| mismatch_t60 | LSB |  | 0.07505566014669571 |
| mismatch_t61 | LSB |  | 0.07435238716133698 |
| mismatch_t62 | LSB |  | 0.07662032847479186 |
| mismatch_t63 | LSB |  | 0.085296885321878 |
| comparator_offset_sigma | mV |  | 2.265044621123035 |
| comparator_offset_nominal | mV | 0.1 |  |
