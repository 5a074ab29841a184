* settle bench stimulus, written by `python3 -m sieve.settle_plan`; do not edit
.tran 20n 0.0009975 0.1m
vclock clock_source 0 pwl(0 {0.0*vdd} 2.5e-05 {0.0*vdd} 2.5005e-05 {1.0*vdd} 2.6953125e-05 {1.0*vdd} 2.6958125e-05 {0.0*vdd} 2.890625e-05 {0.0*vdd} 2.891125e-05 {1.0*vdd} 3.0859375e-05 {1.0*vdd} 3.0864375e-05 {0.0*vdd} 3.28125e-05 {0.0*vdd} 3.28175e-05 {1.0*vdd} 3.4765625e-05 {1.0*vdd} 3.4770625e-05 {0.0*vdd} 3.671875e-05 {0.0*vdd} 3.672375e-05 {1.0*vdd} 3.8671875e-05 {1.0*vdd} 3.8676875e-05 {0.0*vdd} 4.0625e-05 {0.0*vdd} 4.063e-05 {1.0*vdd} 4.2578125e-05 {1.0*vdd} 4.2583125e-05 {0.0*vdd} 4.453125e-05 {0.0*vdd} 4.453625e-05 {1.0*vdd} 4.6484375e-05 {1.0*vdd} 4.6489375e-05 {0.0*vdd} 4.84375e-05 {0.0*vdd} 4.84425e-05 {1.0*vdd} 5.0390625e-05 {1.0*vdd} 5.0395625e-05 {0.0*vdd} 5.234375e-05 {0.0*vdd} 5.234875e-05 {1.0*vdd} 5.4296875e-05 {1.0*vdd} 5.4301875e-05 {0.0*vdd} 5.625e-05 {0.0*vdd} 5.6255e-05 {1.0*vdd} 5.8203125e-05 {1.0*vdd} 5.8208125e-05 {0.0*vdd} 6.015625e-05 {0.0*vdd} 6.016125e-05 {1.0*vdd} 6.2109375e-05 {1.0*vdd} 6.2114375e-05 {0.0*vdd} 6.40625e-05 {0.0*vdd} 6.40675e-05 {1.0*vdd} 6.6015625e-05 {1.0*vdd} 6.6020625e-05 {0.0*vdd} 6.796875e-05 {0.0*vdd} 6.797375e-05 {1.0*vdd} 6.9921875e-05 {1.0*vdd} 6.9926875e-05 {0.0*vdd} 7.1875e-05 {0.0*vdd} 7.188e-05 {1.0*vdd} 7.3828125e-05 {1.0*vdd} 7.3833125e-05 {0.0*vdd} 7.578125e-05 {0.0*vdd} 7.578625e-05 {1.0*vdd} 7.7734375e-05 {1.0*vdd} 7.7739375e-05 {0.0*vdd} 7.96875e-05 {0.0*vdd} 7.96925e-05 {1.0*vdd} 8.1640625e-05 {1.0*vdd} 8.1645625e-05 {0.0*vdd} 8.359375e-05 {0.0*vdd} 8.359875e-05 {1.0*vdd} 8.5546875e-05 {1.0*vdd} 8.5551875e-05 {0.0*vdd} 8.75e-05 {0.0*vdd} 8.7505e-05 {1.0*vdd} 8.9453125e-05 {1.0*vdd} 8.9458125e-05 {0.0*vdd} 9.140625e-05 {0.0*vdd} 9.141125e-05 {1.0*vdd} 9.3359375e-05 {1.0*vdd} 9.3364375e-05 {0.0*vdd} 9.53125e-05 {0.0*vdd} 9.53175e-05 {1.0*vdd} 9.7265625e-05 {1.0*vdd} 9.7270625e-05 {0.0*vdd} 9.921875e-05 {0.0*vdd} 9.922375e-05 {1.0*vdd} 0.000101171875 {1.0*vdd} 0.000101176875 {0.0*vdd} 0.000103125 {0.0*vdd} 0.00010313 {1.0*vdd} 0.000105078125 {1.0*vdd} 0.000105083125 {0.0*vdd} 0.00010703125 {0.0*vdd} 0.00010703625 {1.0*vdd} 0.000108984375 {1.0*vdd} 0.000108989375 {0.0*vdd} 0.0001109375 {0.0*vdd} 0.0001109425 {1.0*vdd} 0.000112890625 {1.0*vdd} 0.000112895625 {0.0*vdd} 0.00011484375 {0.0*vdd} 0.00011484875 {1.0*vdd} 0.000116796875 {1.0*vdd} 0.000116801875 {0.0*vdd} 0.00011875 {0.0*vdd} 0.000118755 {1.0*vdd} 0.000120703125 {1.0*vdd} 0.000120708125 {0.0*vdd} 0.00012265625 {0.0*vdd} 0.00012266125 {1.0*vdd} 0.000124609375 {1.0*vdd} 0.000124614375 {0.0*vdd} 0.0001265625 {0.0*vdd} 0.0001265675 {1.0*vdd} 0.000128515625 {1.0*vdd} 0.000128520625 {0.0*vdd} 0.00013046875 {0.0*vdd} 0.00013047375 {1.0*vdd} 0.000132421875 {1.0*vdd} 0.000132426875 {0.0*vdd} 0.000134375 {0.0*vdd} 0.00013438 {1.0*vdd} 0.000136328125 {1.0*vdd} 0.000136333125 {0.0*vdd} 0.00013828125 {0.0*vdd} 0.00013828625 {1.0*vdd} 0.000140234375 {1.0*vdd} 0.000140239375 {0.0*vdd} 0.0001421875 {0.0*vdd} 0.0001421925 {1.0*vdd} 0.000144140625 {1.0*vdd} 0.000144145625 {0.0*vdd} 0.00014609375 {0.0*vdd} 0.00014609875 {1.0*vdd} 0.000148046875 {1.0*vdd} 0.000148051875 {0.0*vdd} 0.00015 {0.0*vdd} 0.000150005 {1.0*vdd} 0.000151953125 {1.0*vdd} 0.000151958125 {0.0*vdd} 0.00015390625 {0.0*vdd} 0.00015391125 {1.0*vdd} 0.000155859375 {1.0*vdd} 0.000155864375 {0.0*vdd} 0.0001578125 {0.0*vdd} 0.0001578175 {1.0*vdd} 0.000159765625 {1.0*vdd} 0.000159770625 {0.0*vdd} 0.00016171875 {0.0*vdd} 0.00016172375 {1.0*vdd} 0.000163671875 {1.0*vdd} 0.000163676875 {0.0*vdd} 0.000165625 {0.0*vdd} 0.00016563 {1.0*vdd} 0.000167578125 {1.0*vdd} 0.000167583125 {0.0*vdd} 0.00016953125 {0.0*vdd} 0.00016953625 {1.0*vdd} 0.000171484375 {1.0*vdd} 0.000171489375 {0.0*vdd} 0.0001734375 {0.0*vdd} 0.0001734425 {1.0*vdd} 0.000175390625 {1.0*vdd} 0.000175395625 {0.0*vdd} 0.00017734375 {0.0*vdd} 0.00017734875 {1.0*vdd} 0.000179296875 {1.0*vdd} 0.000179301875 {0.0*vdd} 0.00018125 {0.0*vdd} 0.000181255 {1.0*vdd} 0.000183203125 {1.0*vdd} 0.000183208125 {0.0*vdd} 0.00018515625 {0.0*vdd} 0.00018516125 {1.0*vdd} 0.000187109375 {1.0*vdd} 0.000187114375 {0.0*vdd} 0.0001890625 {0.0*vdd} 0.0001890675 {1.0*vdd} 0.000191015625 {1.0*vdd} 0.000191020625 {0.0*vdd} 0.00019296875 {0.0*vdd} 0.00019297375 {1.0*vdd} 0.000194921875 {1.0*vdd} 0.000194926875 {0.0*vdd} 0.000196875 {0.0*vdd} 0.00019688 {1.0*vdd} 0.000218828125 {1.0*vdd} 0.000218833125 {0.0*vdd} 0.00022078125 {0.0*vdd} 0.00022078625 {1.0*vdd} 0.000222734375 {1.0*vdd} 0.000222739375 {0.0*vdd} 0.0002446875 {0.0*vdd} 0.0002446925 {1.0*vdd} 0.000246640625 {1.0*vdd} 0.000246645625 {0.0*vdd} 0.00024859375 {0.0*vdd} 0.00024859875 {1.0*vdd} 0.000250546875 {1.0*vdd} 0.000250551875 {0.0*vdd} 0.0002525 {0.0*vdd} 0.000252505 {1.0*vdd} 0.000254453125 {1.0*vdd} 0.000254458125 {0.0*vdd} 0.00025640625 {0.0*vdd} 0.00025641125 {1.0*vdd} 0.000258359375 {1.0*vdd} 0.000258364375 {0.0*vdd} 0.0002603125 {0.0*vdd} 0.0002603175 {1.0*vdd} 0.000262265625 {1.0*vdd} 0.000262270625 {0.0*vdd} 0.00026421875 {0.0*vdd} 0.00026422375 {1.0*vdd} 0.000266171875 {1.0*vdd} 0.000266176875 {0.0*vdd} 0.000268125 {0.0*vdd} 0.00026813 {1.0*vdd} 0.000270078125 {1.0*vdd} 0.000270083125 {0.0*vdd} 0.00027203125 {0.0*vdd} 0.00027203625 {1.0*vdd} 0.000273984375 {1.0*vdd} 0.000273989375 {0.0*vdd} 0.0002759375 {0.0*vdd} 0.0002759425 {1.0*vdd} 0.000277890625 {1.0*vdd} 0.000277895625 {0.0*vdd} 0.00027984375 {0.0*vdd} 0.00027984875 {1.0*vdd} 0.000281796875 {1.0*vdd} 0.000281801875 {0.0*vdd} 0.00028375 {0.0*vdd} 0.000283755 {1.0*vdd} 0.000285703125 {1.0*vdd} 0.000285708125 {0.0*vdd} 0.00028765625 {0.0*vdd} 0.00028766125 {1.0*vdd} 0.000289609375 {1.0*vdd} 0.000289614375 {0.0*vdd} 0.0002915625 {0.0*vdd} 0.0002915675 {1.0*vdd} 0.000293515625 {1.0*vdd} 0.000293520625 {0.0*vdd} 0.00029546875 {0.0*vdd} 0.00029547375 {1.0*vdd} 0.000297421875 {1.0*vdd} 0.000297426875 {0.0*vdd} 0.000299375 {0.0*vdd} 0.00029938 {1.0*vdd} 0.000301328125 {1.0*vdd} 0.000301333125 {0.0*vdd} 0.00030328125 {0.0*vdd} 0.00030328625 {1.0*vdd} 0.000305234375 {1.0*vdd} 0.000305239375 {0.0*vdd} 0.0003071875 {0.0*vdd} 0.0003071925 {1.0*vdd} 0.000309140625 {1.0*vdd} 0.000309145625 {0.0*vdd} 0.00031109375 {0.0*vdd} 0.00031109875 {1.0*vdd} 0.000313046875 {1.0*vdd} 0.000313051875 {0.0*vdd} 0.000315 {0.0*vdd} 0.000315005 {1.0*vdd} 0.000316953125 {1.0*vdd} 0.000316958125 {0.0*vdd} 0.00031890625 {0.0*vdd} 0.00031891125 {1.0*vdd} 0.000320859375 {1.0*vdd} 0.000320864375 {0.0*vdd} 0.0003228125 {0.0*vdd} 0.0003228175 {1.0*vdd} 0.000324765625 {1.0*vdd} 0.000324770625 {0.0*vdd} 0.00032671875 {0.0*vdd} 0.00032672375 {1.0*vdd} 0.000328671875 {1.0*vdd} 0.000328676875 {0.0*vdd} 0.000330625 {0.0*vdd} 0.00033063 {1.0*vdd} 0.000332578125 {1.0*vdd} 0.000332583125 {0.0*vdd} 0.00033453125 {0.0*vdd} 0.00033453625 {1.0*vdd} 0.000336484375 {1.0*vdd} 0.000336489375 {0.0*vdd} 0.0003384375 {0.0*vdd} 0.0003384425 {1.0*vdd} 0.000340390625 {1.0*vdd} 0.000340395625 {0.0*vdd} 0.00034234375 {0.0*vdd} 0.00034234875 {1.0*vdd} 0.000344296875 {1.0*vdd} 0.000344301875 {0.0*vdd} 0.00034625 {0.0*vdd} 0.000346255 {1.0*vdd} 0.000348203125 {1.0*vdd} 0.000348208125 {0.0*vdd} 0.00035015625 {0.0*vdd} 0.00035016125 {1.0*vdd} 0.000352109375 {1.0*vdd} 0.000352114375 {0.0*vdd} 0.0003540625 {0.0*vdd} 0.0003540675 {1.0*vdd} 0.000356015625 {1.0*vdd} 0.000356020625 {0.0*vdd} 0.00035796875 {0.0*vdd} 0.00035797375 {1.0*vdd} 0.000359921875 {1.0*vdd} 0.000359926875 {0.0*vdd} 0.000361875 {0.0*vdd} 0.00036188 {1.0*vdd} 0.000363828125 {1.0*vdd} 0.000363833125 {0.0*vdd} 0.00036578125 {0.0*vdd} 0.00036578625 {1.0*vdd} 0.000367734375 {1.0*vdd} 0.000367739375 {0.0*vdd} 0.0003696875 {0.0*vdd} 0.0003696925 {1.0*vdd} 0.000371640625 {1.0*vdd} 0.000371645625 {0.0*vdd} 0.00037359375 {0.0*vdd} 0.00037359875 {1.0*vdd} 0.000375546875 {1.0*vdd} 0.000375551875 {0.0*vdd} 0.0003775 {0.0*vdd} 0.000377505 {1.0*vdd} 0.000379453125 {1.0*vdd} 0.000379458125 {0.0*vdd} 0.00038140625 {0.0*vdd} 0.00038141125 {1.0*vdd} 0.000383359375 {1.0*vdd} 0.000383364375 {0.0*vdd} 0.0003853125 {0.0*vdd} 0.0003853175 {1.0*vdd} 0.000387265625 {1.0*vdd} 0.000387270625 {0.0*vdd} 0.00038921875 {0.0*vdd} 0.00038922375 {1.0*vdd} 0.000391171875 {1.0*vdd} 0.000391176875 {0.0*vdd} 0.000393125 {0.0*vdd} 0.00039313 {1.0*vdd} 0.000395078125 {1.0*vdd} 0.000395083125 {0.0*vdd} 0.00039703125 {0.0*vdd} 0.00039703625 {1.0*vdd} 0.000398984375 {1.0*vdd} 0.000398989375 {0.0*vdd} 0.0004009375 {0.0*vdd} 0.0004009425 {1.0*vdd} 0.000402890625 {1.0*vdd} 0.000402895625 {0.0*vdd} 0.00040484375 {0.0*vdd} 0.00040484875 {1.0*vdd} 0.000406796875 {1.0*vdd} 0.000406801875 {0.0*vdd} 0.00040875 {0.0*vdd} 0.000408755 {1.0*vdd} 0.000410703125 {1.0*vdd} 0.000410708125 {0.0*vdd} 0.00041265625 {0.0*vdd} 0.00041266125 {1.0*vdd} 0.000414609375 {1.0*vdd} 0.000414614375 {0.0*vdd} 0.0004165625 {0.0*vdd} 0.0004165675 {1.0*vdd} 0.000418515625 {1.0*vdd} 0.000418520625 {0.0*vdd} 0.00042046875 {0.0*vdd} 0.00042047375 {1.0*vdd} 0.000422421875 {1.0*vdd} 0.000422426875 {0.0*vdd} 0.000424375 {0.0*vdd} 0.00042438 {1.0*vdd} 0.000426328125 {1.0*vdd} 0.000426333125 {0.0*vdd} 0.00042828125 {0.0*vdd} 0.00042828625 {1.0*vdd} 0.000430234375 {1.0*vdd} 0.000430239375 {0.0*vdd} 0.0004321875 {0.0*vdd} 0.0004321925 {1.0*vdd} 0.000434140625 {1.0*vdd} 0.000434145625 {0.0*vdd} 0.00043609375 {0.0*vdd} 0.00043609875 {1.0*vdd} 0.000438046875 {1.0*vdd} 0.000438051875 {0.0*vdd} 0.00044 {0.0*vdd} 0.000440005 {1.0*vdd} 0.000441953125 {1.0*vdd} 0.000441958125 {0.0*vdd} 0.00044390625 {0.0*vdd} 0.00044391125 {1.0*vdd} 0.000445859375 {1.0*vdd} 0.000445864375 {0.0*vdd} 0.0004478125 {0.0*vdd} 0.0004478175 {1.0*vdd} 0.000449765625 {1.0*vdd} 0.000449770625 {0.0*vdd} 0.00045171875 {0.0*vdd} 0.00045172375 {1.0*vdd} 0.000453671875 {1.0*vdd} 0.000453676875 {0.0*vdd} 0.000455625 {0.0*vdd} 0.00045563 {1.0*vdd} 0.000457578125 {1.0*vdd} 0.000457583125 {0.0*vdd} 0.00045953125 {0.0*vdd} 0.00045953625 {1.0*vdd} 0.000461484375 {1.0*vdd} 0.000461489375 {0.0*vdd} 0.0004634375 {0.0*vdd} 0.0004634425 {1.0*vdd} 0.000465390625 {1.0*vdd} 0.000465395625 {0.0*vdd} 0.00046734375 {0.0*vdd} 0.00046734875 {1.0*vdd} 0.000469296875 {1.0*vdd} 0.000469301875 {0.0*vdd} 0.00047125 {0.0*vdd} 0.000471255 {1.0*vdd} 0.000493203125 {1.0*vdd} 0.000493208125 {0.0*vdd} 0.00049515625 {0.0*vdd} 0.00049516125 {1.0*vdd} 0.000497109375 {1.0*vdd} 0.000497114375 {0.0*vdd} 0.0005190625 {0.0*vdd} 0.0005190675 {1.0*vdd} 0.000521015625 {1.0*vdd} 0.000521020625 {0.0*vdd} 0.00052296875 {0.0*vdd} 0.00052297375 {1.0*vdd} 0.000524921875 {1.0*vdd} 0.000524926875 {0.0*vdd} 0.000526875 {0.0*vdd} 0.00052688 {1.0*vdd} 0.000528828125 {1.0*vdd} 0.000528833125 {0.0*vdd} 0.00053078125 {0.0*vdd} 0.00053078625 {1.0*vdd} 0.000532734375 {1.0*vdd} 0.000532739375 {0.0*vdd} 0.0005346875 {0.0*vdd} 0.0005346925 {1.0*vdd} 0.000536640625 {1.0*vdd} 0.000536645625 {0.0*vdd} 0.00053859375 {0.0*vdd} 0.00053859875 {1.0*vdd} 0.000540546875 {1.0*vdd} 0.000540551875 {0.0*vdd} 0.0005425 {0.0*vdd} 0.000542505 {1.0*vdd} 0.000544453125 {1.0*vdd} 0.000544458125 {0.0*vdd} 0.00054640625 {0.0*vdd} 0.00054641125 {1.0*vdd} 0.000548359375 {1.0*vdd} 0.000548364375 {0.0*vdd} 0.0005503125 {0.0*vdd} 0.0005503175 {1.0*vdd} 0.000552265625 {1.0*vdd} 0.000552270625 {0.0*vdd} 0.00055421875 {0.0*vdd} 0.00055422375 {1.0*vdd} 0.000556171875 {1.0*vdd} 0.000556176875 {0.0*vdd} 0.000558125 {0.0*vdd} 0.00055813 {1.0*vdd} 0.000560078125 {1.0*vdd} 0.000560083125 {0.0*vdd} 0.00056203125 {0.0*vdd} 0.00056203625 {1.0*vdd} 0.000563984375 {1.0*vdd} 0.000563989375 {0.0*vdd} 0.0005659375 {0.0*vdd} 0.0005659425 {1.0*vdd} 0.000567890625 {1.0*vdd} 0.000567895625 {0.0*vdd} 0.00056984375 {0.0*vdd} 0.00056984875 {1.0*vdd} 0.000571796875 {1.0*vdd} 0.000571801875 {0.0*vdd} 0.00057375 {0.0*vdd} 0.000573755 {1.0*vdd} 0.000575703125 {1.0*vdd} 0.000575708125 {0.0*vdd} 0.00057765625 {0.0*vdd} 0.00057766125 {1.0*vdd} 0.000579609375 {1.0*vdd} 0.000579614375 {0.0*vdd} 0.0005815625 {0.0*vdd} 0.0005815675 {1.0*vdd} 0.000583515625 {1.0*vdd} 0.000583520625 {0.0*vdd} 0.00058546875 {0.0*vdd} 0.00058547375 {1.0*vdd} 0.000587421875 {1.0*vdd} 0.000587426875 {0.0*vdd} 0.000589375 {0.0*vdd} 0.00058938 {1.0*vdd} 0.000591328125 {1.0*vdd} 0.000591333125 {0.0*vdd} 0.00059328125 {0.0*vdd} 0.00059328625 {1.0*vdd} 0.000595234375 {1.0*vdd} 0.000595239375 {0.0*vdd} 0.0005971875 {0.0*vdd} 0.0005971925 {1.0*vdd} 0.000599140625 {1.0*vdd} 0.000599145625 {0.0*vdd} 0.00060109375 {0.0*vdd} 0.00060109875 {1.0*vdd} 0.000603046875 {1.0*vdd} 0.000603051875 {0.0*vdd} 0.000605 {0.0*vdd} 0.000605005 {1.0*vdd} 0.000606953125 {1.0*vdd} 0.000606958125 {0.0*vdd} 0.00060890625 {0.0*vdd} 0.00060891125 {1.0*vdd} 0.000610859375 {1.0*vdd} 0.000610864375 {0.0*vdd} 0.0006128125 {0.0*vdd} 0.0006128175 {1.0*vdd} 0.000614765625 {1.0*vdd} 0.000614770625 {0.0*vdd} 0.00061671875 {0.0*vdd} 0.00061672375 {1.0*vdd} 0.000618671875 {1.0*vdd} 0.000618676875 {0.0*vdd} 0.000620625 {0.0*vdd} 0.00062063 {1.0*vdd} 0.000642578125 {1.0*vdd} 0.000642583125 {0.0*vdd} 0.00064453125 {0.0*vdd} 0.00064453625 {1.0*vdd} 0.000646484375 {1.0*vdd} 0.000646489375 {0.0*vdd} 0.0006684375 {0.0*vdd} 0.0006684425 {1.0*vdd} 0.000670390625 {1.0*vdd} 0.000670395625 {0.0*vdd} 0.00067234375 {0.0*vdd} 0.00067234875 {1.0*vdd} 0.000674296875 {1.0*vdd} 0.000674301875 {0.0*vdd} 0.00067625 {0.0*vdd} 0.000676255 {1.0*vdd} 0.000678203125 {1.0*vdd} 0.000678208125 {0.0*vdd} 0.00068015625 {0.0*vdd} 0.00068016125 {1.0*vdd} 0.000682109375 {1.0*vdd} 0.000682114375 {0.0*vdd} 0.0006840625 {0.0*vdd} 0.0006840675 {1.0*vdd} 0.000686015625 {1.0*vdd} 0.000686020625 {0.0*vdd} 0.00068796875 {0.0*vdd} 0.00068797375 {1.0*vdd} 0.000689921875 {1.0*vdd} 0.000689926875 {0.0*vdd} 0.000691875 {0.0*vdd} 0.00069188 {1.0*vdd} 0.000693828125 {1.0*vdd} 0.000693833125 {0.0*vdd} 0.00069578125 {0.0*vdd} 0.00069578625 {1.0*vdd} 0.000697734375 {1.0*vdd} 0.000697739375 {0.0*vdd} 0.0006996875 {0.0*vdd} 0.0006996925 {1.0*vdd} 0.000701640625 {1.0*vdd} 0.000701645625 {0.0*vdd} 0.00070359375 {0.0*vdd} 0.00070359875 {1.0*vdd} 0.000705546875 {1.0*vdd} 0.000705551875 {0.0*vdd} 0.0007075 {0.0*vdd} 0.000707505 {1.0*vdd} 0.000709453125 {1.0*vdd} 0.000709458125 {0.0*vdd} 0.00071140625 {0.0*vdd} 0.00071141125 {1.0*vdd} 0.000713359375 {1.0*vdd} 0.000713364375 {0.0*vdd} 0.0007153125 {0.0*vdd} 0.0007153175 {1.0*vdd} 0.000717265625 {1.0*vdd} 0.000717270625 {0.0*vdd} 0.00071921875 {0.0*vdd} 0.00071922375 {1.0*vdd} 0.000721171875 {1.0*vdd} 0.000721176875 {0.0*vdd} 0.000723125 {0.0*vdd} 0.00072313 {1.0*vdd} 0.000725078125 {1.0*vdd} 0.000725083125 {0.0*vdd} 0.00072703125 {0.0*vdd} 0.00072703625 {1.0*vdd} 0.000728984375 {1.0*vdd} 0.000728989375 {0.0*vdd} 0.0007309375 {0.0*vdd} 0.0007309425 {1.0*vdd} 0.000732890625 {1.0*vdd} 0.000732895625 {0.0*vdd} 0.00073484375 {0.0*vdd} 0.00073484875 {1.0*vdd} 0.000736796875 {1.0*vdd} 0.000736801875 {0.0*vdd} 0.00073875 {0.0*vdd} 0.000738755 {1.0*vdd} 0.000740703125 {1.0*vdd} 0.000740708125 {0.0*vdd} 0.00074265625 {0.0*vdd} 0.00074266125 {1.0*vdd} 0.000744609375 {1.0*vdd} 0.000744614375 {0.0*vdd} 0.0007465625 {0.0*vdd} 0.0007465675 {1.0*vdd} 0.000748515625 {1.0*vdd} 0.000748520625 {0.0*vdd} 0.00075046875 {0.0*vdd} 0.00075047375 {1.0*vdd} 0.000752421875 {1.0*vdd} 0.000752426875 {0.0*vdd} 0.000754375 {0.0*vdd} 0.00075438 {1.0*vdd} 0.000756328125 {1.0*vdd} 0.000756333125 {0.0*vdd} 0.00075828125 {0.0*vdd} 0.00075828625 {1.0*vdd} 0.000760234375 {1.0*vdd} 0.000760239375 {0.0*vdd} 0.0007621875 {0.0*vdd} 0.0007621925 {1.0*vdd} 0.000764140625 {1.0*vdd} 0.000764145625 {0.0*vdd} 0.00076609375 {0.0*vdd} 0.00076609875 {1.0*vdd} 0.000768046875 {1.0*vdd} 0.000768051875 {0.0*vdd} 0.00077 {0.0*vdd} 0.000770005 {1.0*vdd} 0.000771953125 {1.0*vdd} 0.000771958125 {0.0*vdd} 0.00077390625 {0.0*vdd} 0.00077391125 {1.0*vdd} 0.000775859375 {1.0*vdd} 0.000775864375 {0.0*vdd} 0.0007778125 {0.0*vdd} 0.0007778175 {1.0*vdd} 0.000779765625 {1.0*vdd} 0.000779770625 {0.0*vdd} 0.00078171875 {0.0*vdd} 0.00078172375 {1.0*vdd} 0.000783671875 {1.0*vdd} 0.000783676875 {0.0*vdd} 0.000785625 {0.0*vdd} 0.00078563 {1.0*vdd} 0.000787578125 {1.0*vdd} 0.000787583125 {0.0*vdd} 0.00078953125 {0.0*vdd} 0.00078953625 {1.0*vdd} 0.000791484375 {1.0*vdd} 0.000791489375 {0.0*vdd} 0.0007934375 {0.0*vdd} 0.0007934425 {1.0*vdd} 0.000795390625 {1.0*vdd} 0.000795395625 {0.0*vdd} 0.00079734375 {0.0*vdd} 0.00079734875 {1.0*vdd} 0.000799296875 {1.0*vdd} 0.000799301875 {0.0*vdd} 0.00080125 {0.0*vdd} 0.000801255 {1.0*vdd} 0.000803203125 {1.0*vdd} 0.000803208125 {0.0*vdd} 0.00080515625 {0.0*vdd} 0.00080516125 {1.0*vdd} 0.000807109375 {1.0*vdd} 0.000807114375 {0.0*vdd} 0.0008090625 {0.0*vdd} 0.0008090675 {1.0*vdd} 0.000811015625 {1.0*vdd} 0.000811020625 {0.0*vdd} 0.00081296875 {0.0*vdd} 0.00081297375 {1.0*vdd} 0.000814921875 {1.0*vdd} 0.000814926875 {0.0*vdd} 0.000816875 {0.0*vdd} 0.00081688 {1.0*vdd} 0.000818828125 {1.0*vdd} 0.000818833125 {0.0*vdd} 0.00082078125 {0.0*vdd} 0.00082078625 {1.0*vdd} 0.000822734375 {1.0*vdd} 0.000822739375 {0.0*vdd} 0.0008246875 {0.0*vdd} 0.0008246925 {1.0*vdd} 0.000826640625 {1.0*vdd} 0.000826645625 {0.0*vdd} 0.00082859375 {0.0*vdd} 0.00082859875 {1.0*vdd} 0.000830546875 {1.0*vdd} 0.000830551875 {0.0*vdd} 0.0008325 {0.0*vdd} 0.000832505 {1.0*vdd} 0.000834453125 {1.0*vdd} 0.000834458125 {0.0*vdd} 0.00083640625 {0.0*vdd} 0.00083641125 {1.0*vdd} 0.000838359375 {1.0*vdd} 0.000838364375 {0.0*vdd} 0.0008403125 {0.0*vdd} 0.0008403175 {1.0*vdd} 0.000842265625 {1.0*vdd} 0.000842270625 {0.0*vdd} 0.00084421875 {0.0*vdd} 0.00084422375 {1.0*vdd} 0.000846171875 {1.0*vdd} 0.000846176875 {0.0*vdd} 0.000848125 {0.0*vdd} 0.00084813 {1.0*vdd} 0.000850078125 {1.0*vdd} 0.000850083125 {0.0*vdd} 0.00085203125 {0.0*vdd} 0.00085203625 {1.0*vdd} 0.000853984375 {1.0*vdd} 0.000853989375 {0.0*vdd} 0.0008559375 {0.0*vdd} 0.0008559425 {1.0*vdd} 0.000857890625 {1.0*vdd} 0.000857895625 {0.0*vdd} 0.00085984375 {0.0*vdd} 0.00085984875 {1.0*vdd} 0.000861796875 {1.0*vdd} 0.000861801875 {0.0*vdd} 0.00086375 {0.0*vdd} 0.000863755 {1.0*vdd} 0.000865703125 {1.0*vdd} 0.000865708125 {0.0*vdd} 0.00086765625 {0.0*vdd} 0.00086766125 {1.0*vdd} 0.000869609375 {1.0*vdd} 0.000869614375 {0.0*vdd} 0.0008715625 {0.0*vdd} 0.0008715675 {1.0*vdd} 0.000873515625 {1.0*vdd} 0.000873520625 {0.0*vdd} 0.00087546875 {0.0*vdd} 0.00087547375 {1.0*vdd} 0.000877421875 {1.0*vdd} 0.000877426875 {0.0*vdd} 0.000879375 {0.0*vdd} 0.00087938 {1.0*vdd} 0.000881328125 {1.0*vdd} 0.000881333125 {0.0*vdd} 0.00088328125 {0.0*vdd} 0.00088328625 {1.0*vdd} 0.000885234375 {1.0*vdd} 0.000885239375 {0.0*vdd} 0.0008871875 {0.0*vdd} 0.0008871925 {1.0*vdd} 0.000889140625 {1.0*vdd} 0.000889145625 {0.0*vdd} 0.00089109375 {0.0*vdd} 0.00089109875 {1.0*vdd} 0.000893046875 {1.0*vdd} 0.000893051875 {0.0*vdd} 0.000895 {0.0*vdd} 0.000895005 {1.0*vdd} 0.000916953125 {1.0*vdd} 0.000916958125 {0.0*vdd} 0.00091890625 {0.0*vdd} 0.00091891125 {1.0*vdd} 0.000920859375 {1.0*vdd} 0.000920864375 {0.0*vdd} 0.0009428125 {0.0*vdd} 0.0009428175 {1.0*vdd} 0.000944765625 {1.0*vdd} 0.000944770625 {0.0*vdd} 0.00094671875 {0.0*vdd} 0.00094672375 {1.0*vdd} 0.000948671875 {1.0*vdd} 0.000948676875 {0.0*vdd} 0.000950625 {0.0*vdd} 0.00095063 {1.0*vdd} 0.000952578125 {1.0*vdd} 0.000952583125 {0.0*vdd} 0.00095453125 {0.0*vdd} 0.00095453625 {1.0*vdd} 0.000956484375 {1.0*vdd} 0.000956489375 {0.0*vdd} 0.0009584375 {0.0*vdd} 0.0009584425 {1.0*vdd} 0.000960390625 {1.0*vdd} 0.000960395625 {0.0*vdd} 0.00096234375 {0.0*vdd} 0.00096234875 {1.0*vdd} 0.000964296875 {1.0*vdd} 0.000964301875 {0.0*vdd} 0.00096625 {0.0*vdd} 0.000966255 {1.0*vdd} 0.000968203125 {1.0*vdd} 0.000968208125 {0.0*vdd} 0.00097015625 {0.0*vdd} 0.00097016125 {1.0*vdd} 0.000972109375 {1.0*vdd} 0.000972114375 {0.0*vdd} 0.0009740625 {0.0*vdd} 0.0009740675 {1.0*vdd} 0.000976015625 {1.0*vdd} 0.000976020625 {0.0*vdd} 0.00097796875 {0.0*vdd} 0.00097797375 {1.0*vdd} 0.000979921875 {1.0*vdd} 0.000979926875 {0.0*vdd} 0.000981875 {0.0*vdd} 0.00098188 {1.0*vdd} 0.000983828125 {1.0*vdd} 0.000983833125 {0.0*vdd} 0.00098578125 {0.0*vdd} 0.00098578625 {1.0*vdd} 0.000987734375 {1.0*vdd} 0.000987739375 {0.0*vdd} 0.0009896875 {0.0*vdd} 0.0009896925 {1.0*vdd} 0.000991640625 {1.0*vdd} 0.000991645625 {0.0*vdd} 0.00099359375 {0.0*vdd} 0.00099359875 {1.0*vdd} 0.000995546875 {1.0*vdd} 0.000995551875 {0.0*vdd} 0.0009975 {0.0*vdd})
vstepp emfp emfc pwl(0 0.0 0.00015 0.0 0.000150005 0.25 0.00057375 0.25 0.000573755 -0.125 0.0009975 -0.125)
vstepn emfn emfc pwl(0 -0.0 0.00015 -0.0 0.000150005 -0.25 0.00057375 -0.25 0.000573755 0.125 0.0009975 0.125)
