* settle bench stimulus, written by `python3 -m sieve.settle_plan`; do not edit
.tran 20n 0.000763125 0.1m
vclock clock_source 0 pwl(0 {0.0*vdd} 2.5e-05 {0.0*vdd} 2.5005e-05 {1.0*vdd} 2.6953125e-05 {1.0*vdd} 2.6958125e-05 {0.0*vdd} 2.890625e-05 {0.0*vdd} 2.891125e-05 {1.0*vdd} 3.0859375e-05 {1.0*vdd} 3.0864375e-05 {0.0*vdd} 3.28125e-05 {0.0*vdd} 3.28175e-05 {1.0*vdd} 3.4765625e-05 {1.0*vdd} 3.4770625e-05 {0.0*vdd} 3.671875e-05 {0.0*vdd} 3.672375e-05 {1.0*vdd} 3.8671875e-05 {1.0*vdd} 3.8676875e-05 {0.0*vdd} 4.0625e-05 {0.0*vdd} 4.063e-05 {1.0*vdd} 4.2578125e-05 {1.0*vdd} 4.2583125e-05 {0.0*vdd} 4.453125e-05 {0.0*vdd} 4.453625e-05 {1.0*vdd} 4.6484375e-05 {1.0*vdd} 4.6489375e-05 {0.0*vdd} 4.84375e-05 {0.0*vdd} 4.84425e-05 {1.0*vdd} 5.0390625e-05 {1.0*vdd} 5.0395625e-05 {0.0*vdd} 5.234375e-05 {0.0*vdd} 5.234875e-05 {1.0*vdd} 5.4296875e-05 {1.0*vdd} 5.4301875e-05 {0.0*vdd} 5.625e-05 {0.0*vdd} 5.6255e-05 {1.0*vdd} 5.8203125e-05 {1.0*vdd} 5.8208125e-05 {0.0*vdd} 6.015625e-05 {0.0*vdd} 6.016125e-05 {1.0*vdd} 6.2109375e-05 {1.0*vdd} 6.2114375e-05 {0.0*vdd} 6.40625e-05 {0.0*vdd} 6.40675e-05 {1.0*vdd} 6.6015625e-05 {1.0*vdd} 6.6020625e-05 {0.0*vdd} 6.796875e-05 {0.0*vdd} 6.797375e-05 {1.0*vdd} 6.9921875e-05 {1.0*vdd} 6.9926875e-05 {0.0*vdd} 7.1875e-05 {0.0*vdd} 7.188e-05 {1.0*vdd} 7.3828125e-05 {1.0*vdd} 7.3833125e-05 {0.0*vdd} 7.578125e-05 {0.0*vdd} 7.578625e-05 {1.0*vdd} 7.7734375e-05 {1.0*vdd} 7.7739375e-05 {0.0*vdd} 7.96875e-05 {0.0*vdd} 7.96925e-05 {1.0*vdd} 8.1640625e-05 {1.0*vdd} 8.1645625e-05 {0.0*vdd} 8.359375e-05 {0.0*vdd} 8.359875e-05 {1.0*vdd} 8.5546875e-05 {1.0*vdd} 8.5551875e-05 {0.0*vdd} 8.75e-05 {0.0*vdd} 8.7505e-05 {1.0*vdd} 8.9453125e-05 {1.0*vdd} 8.9458125e-05 {0.0*vdd} 9.140625e-05 {0.0*vdd} 9.141125e-05 {1.0*vdd} 9.3359375e-05 {1.0*vdd} 9.3364375e-05 {0.0*vdd} 9.53125e-05 {0.0*vdd} 9.53175e-05 {1.0*vdd} 9.7265625e-05 {1.0*vdd} 9.7270625e-05 {0.0*vdd} 9.921875e-05 {0.0*vdd} 9.922375e-05 {1.0*vdd} 0.000101171875 {1.0*vdd} 0.000101176875 {0.0*vdd} 0.000103125 {0.0*vdd} 0.00010313 {1.0*vdd} 0.000105078125 {1.0*vdd} 0.000105083125 {0.0*vdd} 0.00010703125 {0.0*vdd} 0.00010703625 {1.0*vdd} 0.000108984375 {1.0*vdd} 0.000108989375 {0.0*vdd} 0.0001109375 {0.0*vdd} 0.0001109425 {1.0*vdd} 0.000112890625 {1.0*vdd} 0.000112895625 {0.0*vdd} 0.00011484375 {0.0*vdd} 0.00011484875 {1.0*vdd} 0.000116796875 {1.0*vdd} 0.000116801875 {0.0*vdd} 0.00011875 {0.0*vdd} 0.000118755 {1.0*vdd} 0.000120703125 {1.0*vdd} 0.000120708125 {0.0*vdd} 0.00012265625 {0.0*vdd} 0.00012266125 {1.0*vdd} 0.000124609375 {1.0*vdd} 0.000124614375 {0.0*vdd} 0.0001265625 {0.0*vdd} 0.0001265675 {1.0*vdd} 0.000128515625 {1.0*vdd} 0.000128520625 {0.0*vdd} 0.00013046875 {0.0*vdd} 0.00013047375 {1.0*vdd} 0.000132421875 {1.0*vdd} 0.000132426875 {0.0*vdd} 0.000134375 {0.0*vdd} 0.00013438 {1.0*vdd} 0.000136328125 {1.0*vdd} 0.000136333125 {0.0*vdd} 0.00013828125 {0.0*vdd} 0.00013828625 {1.0*vdd} 0.000140234375 {1.0*vdd} 0.000140239375 {0.0*vdd} 0.0001421875 {0.0*vdd} 0.0001421925 {1.0*vdd} 0.000144140625 {1.0*vdd} 0.000144145625 {0.0*vdd} 0.00014609375 {0.0*vdd} 0.00014609875 {1.0*vdd} 0.000148046875 {1.0*vdd} 0.000148051875 {0.0*vdd} 0.00015 {0.0*vdd} 0.000150005 {1.0*vdd} 0.000151953125 {1.0*vdd} 0.000151958125 {0.0*vdd} 0.00015390625 {0.0*vdd} 0.00015391125 {1.0*vdd} 0.000155859375 {1.0*vdd} 0.000155864375 {0.0*vdd} 0.0001578125 {0.0*vdd} 0.0001578175 {1.0*vdd} 0.000159765625 {1.0*vdd} 0.000159770625 {0.0*vdd} 0.00016171875 {0.0*vdd} 0.00016172375 {1.0*vdd} 0.000163671875 {1.0*vdd} 0.000163676875 {0.0*vdd} 0.000165625 {0.0*vdd} 0.00016563 {1.0*vdd} 0.000167578125 {1.0*vdd} 0.000167583125 {0.0*vdd} 0.00016953125 {0.0*vdd} 0.00016953625 {1.0*vdd} 0.000171484375 {1.0*vdd} 0.000171489375 {0.0*vdd} 0.0001734375 {0.0*vdd} 0.0001734425 {1.0*vdd} 0.000175390625 {1.0*vdd} 0.000175395625 {0.0*vdd} 0.00017734375 {0.0*vdd} 0.00017734875 {1.0*vdd} 0.000179296875 {1.0*vdd} 0.000179301875 {0.0*vdd} 0.00018125 {0.0*vdd} 0.000181255 {1.0*vdd} 0.000183203125 {1.0*vdd} 0.000183208125 {0.0*vdd} 0.00018515625 {0.0*vdd} 0.00018516125 {1.0*vdd} 0.000187109375 {1.0*vdd} 0.000187114375 {0.0*vdd} 0.0001890625 {0.0*vdd} 0.0001890675 {1.0*vdd} 0.000191015625 {1.0*vdd} 0.000191020625 {0.0*vdd} 0.00019296875 {0.0*vdd} 0.00019297375 {1.0*vdd} 0.000194921875 {1.0*vdd} 0.000194926875 {0.0*vdd} 0.000196875 {0.0*vdd} 0.00019688 {1.0*vdd} 0.000218828125 {1.0*vdd} 0.000218833125 {0.0*vdd} 0.00022078125 {0.0*vdd} 0.00022078625 {1.0*vdd} 0.000222734375 {1.0*vdd} 0.000222739375 {0.0*vdd} 0.0002446875 {0.0*vdd} 0.0002446925 {1.0*vdd} 0.000246640625 {1.0*vdd} 0.000246645625 {0.0*vdd} 0.00024859375 {0.0*vdd} 0.00024859875 {1.0*vdd} 0.000250546875 {1.0*vdd} 0.000250551875 {0.0*vdd} 0.0002525 {0.0*vdd} 0.000252505 {1.0*vdd} 0.000254453125 {1.0*vdd} 0.000254458125 {0.0*vdd} 0.00025640625 {0.0*vdd} 0.00025641125 {1.0*vdd} 0.000258359375 {1.0*vdd} 0.000258364375 {0.0*vdd} 0.0002603125 {0.0*vdd} 0.0002603175 {1.0*vdd} 0.000262265625 {1.0*vdd} 0.000262270625 {0.0*vdd} 0.00026421875 {0.0*vdd} 0.00026422375 {1.0*vdd} 0.000266171875 {1.0*vdd} 0.000266176875 {0.0*vdd} 0.000268125 {0.0*vdd} 0.00026813 {1.0*vdd} 0.000270078125 {1.0*vdd} 0.000270083125 {0.0*vdd} 0.00027203125 {0.0*vdd} 0.00027203625 {1.0*vdd} 0.000273984375 {1.0*vdd} 0.000273989375 {0.0*vdd} 0.0002759375 {0.0*vdd} 0.0002759425 {1.0*vdd} 0.000277890625 {1.0*vdd} 0.000277895625 {0.0*vdd} 0.00027984375 {0.0*vdd} 0.00027984875 {1.0*vdd} 0.000281796875 {1.0*vdd} 0.000281801875 {0.0*vdd} 0.00028375 {0.0*vdd} 0.000283755 {1.0*vdd} 0.000285703125 {1.0*vdd} 0.000285708125 {0.0*vdd} 0.00028765625 {0.0*vdd} 0.00028766125 {1.0*vdd} 0.000289609375 {1.0*vdd} 0.000289614375 {0.0*vdd} 0.0002915625 {0.0*vdd} 0.0002915675 {1.0*vdd} 0.000293515625 {1.0*vdd} 0.000293520625 {0.0*vdd} 0.00029546875 {0.0*vdd} 0.00029547375 {1.0*vdd} 0.000297421875 {1.0*vdd} 0.000297426875 {0.0*vdd} 0.000299375 {0.0*vdd} 0.00029938 {1.0*vdd} 0.000301328125 {1.0*vdd} 0.000301333125 {0.0*vdd} 0.00030328125 {0.0*vdd} 0.00030328625 {1.0*vdd} 0.000305234375 {1.0*vdd} 0.000305239375 {0.0*vdd} 0.0003071875 {0.0*vdd} 0.0003071925 {1.0*vdd} 0.000309140625 {1.0*vdd} 0.000309145625 {0.0*vdd} 0.00031109375 {0.0*vdd} 0.00031109875 {1.0*vdd} 0.000313046875 {1.0*vdd} 0.000313051875 {0.0*vdd} 0.000315 {0.0*vdd} 0.000315005 {1.0*vdd} 0.000316953125 {1.0*vdd} 0.000316958125 {0.0*vdd} 0.00031890625 {0.0*vdd} 0.00031891125 {1.0*vdd} 0.000320859375 {1.0*vdd} 0.000320864375 {0.0*vdd} 0.0003228125 {0.0*vdd} 0.0003228175 {1.0*vdd} 0.000324765625 {1.0*vdd} 0.000324770625 {0.0*vdd} 0.00032671875 {0.0*vdd} 0.00032672375 {1.0*vdd} 0.000328671875 {1.0*vdd} 0.000328676875 {0.0*vdd} 0.000330625 {0.0*vdd} 0.00033063 {1.0*vdd} 0.000332578125 {1.0*vdd} 0.000332583125 {0.0*vdd} 0.00033453125 {0.0*vdd} 0.00033453625 {1.0*vdd} 0.000336484375 {1.0*vdd} 0.000336489375 {0.0*vdd} 0.0003384375 {0.0*vdd} 0.0003384425 {1.0*vdd} 0.000340390625 {1.0*vdd} 0.000340395625 {0.0*vdd} 0.00034234375 {0.0*vdd} 0.00034234875 {1.0*vdd} 0.000344296875 {1.0*vdd} 0.000344301875 {0.0*vdd} 0.00034625 {0.0*vdd} 0.000346255 {1.0*vdd} 0.000348203125 {1.0*vdd} 0.000348208125 {0.0*vdd} 0.00035015625 {0.0*vdd} 0.00035016125 {1.0*vdd} 0.000352109375 {1.0*vdd} 0.000352114375 {0.0*vdd} 0.0003540625 {0.0*vdd} 0.0003540675 {1.0*vdd} 0.000356015625 {1.0*vdd} 0.000356020625 {0.0*vdd} 0.00035796875 {0.0*vdd} 0.00035797375 {1.0*vdd} 0.000359921875 {1.0*vdd} 0.000359926875 {0.0*vdd} 0.000361875 {0.0*vdd} 0.00036188 {1.0*vdd} 0.000363828125 {1.0*vdd} 0.000363833125 {0.0*vdd} 0.00036578125 {0.0*vdd} 0.00036578625 {1.0*vdd} 0.000367734375 {1.0*vdd} 0.000367739375 {0.0*vdd} 0.0003696875 {0.0*vdd} 0.0003696925 {1.0*vdd} 0.000371640625 {1.0*vdd} 0.000371645625 {0.0*vdd} 0.00037359375 {0.0*vdd} 0.00037359875 {1.0*vdd} 0.000375546875 {1.0*vdd} 0.000375551875 {0.0*vdd} 0.0003775 {0.0*vdd} 0.000377505 {1.0*vdd} 0.000379453125 {1.0*vdd} 0.000379458125 {0.0*vdd} 0.00038140625 {0.0*vdd} 0.00038141125 {1.0*vdd} 0.000383359375 {1.0*vdd} 0.000383364375 {0.0*vdd} 0.0003853125 {0.0*vdd} 0.0003853175 {1.0*vdd} 0.000387265625 {1.0*vdd} 0.000387270625 {0.0*vdd} 0.00038921875 {0.0*vdd} 0.00038922375 {1.0*vdd} 0.000391171875 {1.0*vdd} 0.000391176875 {0.0*vdd} 0.000393125 {0.0*vdd} 0.00039313 {1.0*vdd} 0.000395078125 {1.0*vdd} 0.000395083125 {0.0*vdd} 0.00039703125 {0.0*vdd} 0.00039703625 {1.0*vdd} 0.000398984375 {1.0*vdd} 0.000398989375 {0.0*vdd} 0.0004009375 {0.0*vdd} 0.0004009425 {1.0*vdd} 0.000422890625 {1.0*vdd} 0.000422895625 {0.0*vdd} 0.00042484375 {0.0*vdd} 0.00042484875 {1.0*vdd} 0.000426796875 {1.0*vdd} 0.000426801875 {0.0*vdd} 0.00044875 {0.0*vdd} 0.000448755 {1.0*vdd} 0.000450703125 {1.0*vdd} 0.000450708125 {0.0*vdd} 0.00045265625 {0.0*vdd} 0.00045266125 {1.0*vdd} 0.000454609375 {1.0*vdd} 0.000454614375 {0.0*vdd} 0.0004565625 {0.0*vdd} 0.0004565675 {1.0*vdd} 0.000458515625 {1.0*vdd} 0.000458520625 {0.0*vdd} 0.00046046875 {0.0*vdd} 0.00046047375 {1.0*vdd} 0.000462421875 {1.0*vdd} 0.000462426875 {0.0*vdd} 0.000464375 {0.0*vdd} 0.00046438 {1.0*vdd} 0.000466328125 {1.0*vdd} 0.000466333125 {0.0*vdd} 0.00046828125 {0.0*vdd} 0.00046828625 {1.0*vdd} 0.000470234375 {1.0*vdd} 0.000470239375 {0.0*vdd} 0.0004721875 {0.0*vdd} 0.0004721925 {1.0*vdd} 0.000474140625 {1.0*vdd} 0.000474145625 {0.0*vdd} 0.00047609375 {0.0*vdd} 0.00047609875 {1.0*vdd} 0.000478046875 {1.0*vdd} 0.000478051875 {0.0*vdd} 0.00048 {0.0*vdd} 0.000480005 {1.0*vdd} 0.000481953125 {1.0*vdd} 0.000481958125 {0.0*vdd} 0.00048390625 {0.0*vdd} 0.00048391125 {1.0*vdd} 0.000485859375 {1.0*vdd} 0.000485864375 {0.0*vdd} 0.0004878125 {0.0*vdd} 0.0004878175 {1.0*vdd} 0.000489765625 {1.0*vdd} 0.000489770625 {0.0*vdd} 0.00049171875 {0.0*vdd} 0.00049172375 {1.0*vdd} 0.000493671875 {1.0*vdd} 0.000493676875 {0.0*vdd} 0.000495625 {0.0*vdd} 0.00049563 {1.0*vdd} 0.000497578125 {1.0*vdd} 0.000497583125 {0.0*vdd} 0.00049953125 {0.0*vdd} 0.00049953625 {1.0*vdd} 0.000501484375 {1.0*vdd} 0.000501489375 {0.0*vdd} 0.0005034375 {0.0*vdd} 0.0005034425 {1.0*vdd} 0.000525390625 {1.0*vdd} 0.000525395625 {0.0*vdd} 0.00052734375 {0.0*vdd} 0.00052734875 {1.0*vdd} 0.000529296875 {1.0*vdd} 0.000529301875 {0.0*vdd} 0.00055125 {0.0*vdd} 0.000551255 {1.0*vdd} 0.000553203125 {1.0*vdd} 0.000553208125 {0.0*vdd} 0.00055515625 {0.0*vdd} 0.00055516125 {1.0*vdd} 0.000557109375 {1.0*vdd} 0.000557114375 {0.0*vdd} 0.0005590625 {0.0*vdd} 0.0005590675 {1.0*vdd} 0.000561015625 {1.0*vdd} 0.000561020625 {0.0*vdd} 0.00056296875 {0.0*vdd} 0.00056297375 {1.0*vdd} 0.000564921875 {1.0*vdd} 0.000564926875 {0.0*vdd} 0.000566875 {0.0*vdd} 0.00056688 {1.0*vdd} 0.000568828125 {1.0*vdd} 0.000568833125 {0.0*vdd} 0.00057078125 {0.0*vdd} 0.00057078625 {1.0*vdd} 0.000572734375 {1.0*vdd} 0.000572739375 {0.0*vdd} 0.0005746875 {0.0*vdd} 0.0005746925 {1.0*vdd} 0.000576640625 {1.0*vdd} 0.000576645625 {0.0*vdd} 0.00057859375 {0.0*vdd} 0.00057859875 {1.0*vdd} 0.000580546875 {1.0*vdd} 0.000580551875 {0.0*vdd} 0.0005825 {0.0*vdd} 0.000582505 {1.0*vdd} 0.000584453125 {1.0*vdd} 0.000584458125 {0.0*vdd} 0.00058640625 {0.0*vdd} 0.00058641125 {1.0*vdd} 0.000588359375 {1.0*vdd} 0.000588364375 {0.0*vdd} 0.0005903125 {0.0*vdd} 0.0005903175 {1.0*vdd} 0.000592265625 {1.0*vdd} 0.000592270625 {0.0*vdd} 0.00059421875 {0.0*vdd} 0.00059422375 {1.0*vdd} 0.000596171875 {1.0*vdd} 0.000596176875 {0.0*vdd} 0.000598125 {0.0*vdd} 0.00059813 {1.0*vdd} 0.000600078125 {1.0*vdd} 0.000600083125 {0.0*vdd} 0.00060203125 {0.0*vdd} 0.00060203625 {1.0*vdd} 0.000603984375 {1.0*vdd} 0.000603989375 {0.0*vdd} 0.0006059375 {0.0*vdd} 0.0006059425 {1.0*vdd} 0.000607890625 {1.0*vdd} 0.000607895625 {0.0*vdd} 0.00060984375 {0.0*vdd} 0.00060984875 {1.0*vdd} 0.000611796875 {1.0*vdd} 0.000611801875 {0.0*vdd} 0.00061375 {0.0*vdd} 0.000613755 {1.0*vdd} 0.000615703125 {1.0*vdd} 0.000615708125 {0.0*vdd} 0.00061765625 {0.0*vdd} 0.00061766125 {1.0*vdd} 0.000619609375 {1.0*vdd} 0.000619614375 {0.0*vdd} 0.0006215625 {0.0*vdd} 0.0006215675 {1.0*vdd} 0.000623515625 {1.0*vdd} 0.000623520625 {0.0*vdd} 0.00062546875 {0.0*vdd} 0.00062547375 {1.0*vdd} 0.000627421875 {1.0*vdd} 0.000627426875 {0.0*vdd} 0.000629375 {0.0*vdd} 0.00062938 {1.0*vdd} 0.000631328125 {1.0*vdd} 0.000631333125 {0.0*vdd} 0.00063328125 {0.0*vdd} 0.00063328625 {1.0*vdd} 0.000635234375 {1.0*vdd} 0.000635239375 {0.0*vdd} 0.0006371875 {0.0*vdd} 0.0006371925 {1.0*vdd} 0.000639140625 {1.0*vdd} 0.000639145625 {0.0*vdd} 0.00064109375 {0.0*vdd} 0.00064109875 {1.0*vdd} 0.000643046875 {1.0*vdd} 0.000643051875 {0.0*vdd} 0.000645 {0.0*vdd} 0.000645005 {1.0*vdd} 0.000646953125 {1.0*vdd} 0.000646958125 {0.0*vdd} 0.00064890625 {0.0*vdd} 0.00064891125 {1.0*vdd} 0.000650859375 {1.0*vdd} 0.000650864375 {0.0*vdd} 0.0006528125 {0.0*vdd} 0.0006528175 {1.0*vdd} 0.000654765625 {1.0*vdd} 0.000654770625 {0.0*vdd} 0.00065671875 {0.0*vdd} 0.00065672375 {1.0*vdd} 0.000658671875 {1.0*vdd} 0.000658676875 {0.0*vdd} 0.000660625 {0.0*vdd} 0.00066063 {1.0*vdd} 0.000662578125 {1.0*vdd} 0.000662583125 {0.0*vdd} 0.00066453125 {0.0*vdd} 0.00066453625 {1.0*vdd} 0.000666484375 {1.0*vdd} 0.000666489375 {0.0*vdd} 0.0006684375 {0.0*vdd} 0.0006684425 {1.0*vdd} 0.000670390625 {1.0*vdd} 0.000670395625 {0.0*vdd} 0.00067234375 {0.0*vdd} 0.00067234875 {1.0*vdd} 0.000674296875 {1.0*vdd} 0.000674301875 {0.0*vdd} 0.00067625 {0.0*vdd} 0.000676255 {1.0*vdd} 0.000678203125 {1.0*vdd} 0.000678208125 {0.0*vdd} 0.00068015625 {0.0*vdd} 0.00068016125 {1.0*vdd} 0.000682109375 {1.0*vdd} 0.000682114375 {0.0*vdd} 0.0006840625 {0.0*vdd} 0.0006840675 {1.0*vdd} 0.000686015625 {1.0*vdd} 0.000686020625 {0.0*vdd} 0.00068796875 {0.0*vdd} 0.00068797375 {1.0*vdd} 0.000689921875 {1.0*vdd} 0.000689926875 {0.0*vdd} 0.000691875 {0.0*vdd} 0.00069188 {1.0*vdd} 0.000693828125 {1.0*vdd} 0.000693833125 {0.0*vdd} 0.00069578125 {0.0*vdd} 0.00069578625 {1.0*vdd} 0.000697734375 {1.0*vdd} 0.000697739375 {0.0*vdd} 0.0006996875 {0.0*vdd} 0.0006996925 {1.0*vdd} 0.000701640625 {1.0*vdd} 0.000701645625 {0.0*vdd} 0.00070359375 {0.0*vdd} 0.00070359875 {1.0*vdd} 0.000705546875 {1.0*vdd} 0.000705551875 {0.0*vdd} 0.0007075 {0.0*vdd} 0.000707505 {1.0*vdd} 0.000729453125 {1.0*vdd} 0.000729458125 {0.0*vdd} 0.00073140625 {0.0*vdd} 0.00073141125 {1.0*vdd} 0.000733359375 {1.0*vdd} 0.000733364375 {0.0*vdd} 0.0007553125 {0.0*vdd} 0.0007553175 {1.0*vdd} 0.000757265625 {1.0*vdd} 0.000757270625 {0.0*vdd} 0.00075921875 {0.0*vdd} 0.00075922375 {1.0*vdd} 0.000761171875 {1.0*vdd} 0.000761176875 {0.0*vdd} 0.000763125 {0.0*vdd})
vstepp emfp emfc pwl(0 0.0 0.00015 0.0 0.000150005 0.25 0.0004565625 0.25 0.0004565675 -0.125 0.000763125 -0.125)
vstepn emfn emfc pwl(0 -0.0 0.00015 -0.0 0.000150005 -0.25 0.0004565625 -0.25 0.0004565675 0.125 0.000763125 0.125)
