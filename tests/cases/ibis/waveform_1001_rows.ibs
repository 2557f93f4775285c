[IBIS Ver]          5.0
[File Name]         waveform_1001_rows.ibs
[File Rev]          1.0
[Date]              1970-01-01
[Source]
Made-up values for the tests of the strict IBIS reader.
[Notes]
A test case of the IBIS reader, written by generate.py in tests/cases/ibis.
[Disclaimer]
The values describe no real pad.
[Copyright]
None.

[Component]         nokit_pad
[Manufacturer]      nokit
[Package]
| The model is of the die alone, with no package, so R, L and C are 0.
|                   typ         min         max
R_pkg               0           0           0
L_pkg               0           0           0
C_pkg               0           0           0

[Pin]   signal_name         model_name          R_pin L_pin C_pin
PAD     PAD                 nokit_io            NA    NA    NA

[Model]             nokit_io
Model_type          I/O
Polarity            Non-Inverting
Enable              Active-Low
Vinl =              800.0m
Vinh =              2.000
|                   typ         min         max
C_comp              1.234p      1.100p      1.420p

[Model Spec]
|                   typ         min         max
Vinl                800.0m      750.0m      850.0m
Vinh                2.000       1.900       2.100

|                   typ         min         max
[Temperature Range] 25.00       100.0       -40.00
[Voltage Range]     3.300       3.000       3.600

[Pulldown]
| Voltage  I(typ)  I(min)  I(max)
-3.300              -81.23m     -57.67m     -111.3m
-1.000              -34.56m     -24.54m     -47.35m
0                   0           0           0
1.000               30.12m      21.39m      41.26m
3.300               55.67m      39.53m      76.27m
6.600               62.34m      44.26m      85.41m

[Pullup]
| Voltage  I(typ)  I(min)  I(max)
-3.300              72.12m      49.76m      101.7m
-1.000              31.01m      21.40m      43.72m
0                   0           0           0
1.000               -27.45m     -18.94m     -38.70m
3.300               -46.78m     -32.28m     -65.96m
6.600               -53.21m     -36.71m     -75.03m

[GND Clamp]
| Voltage  I(typ)  I(min)  I(max)
-3.300              -234.5m     -194.6m     -279.1m
-1.500              -45.67m     -37.91m     -54.35m
-800.0m             -12.34u     -10.24u     -14.68u
0                   0           0           0

[POWER Clamp]
| Voltage  I(typ)  I(min)  I(max)
-3.300              198.7m      160.9m      244.4m
-1.500              38.76m      31.40m      47.67m
-800.0m             2.345u      1.899u      2.884u
0                   0           0           0

[Ramp]
| variable          typ            min            max
R_load = 50.00
dV/dt_r             1.512/623.4p   1.336/918.2p   1.713/401.7p
dV/dt_f             1.498/587.1p   1.324/866.5p   1.702/377.3p

[Rising Waveform]
R_fixture = 50.00
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time              V(typ)      V(min)      V(max)
0p  1.0000  NA  NA
1p  1.0001  NA  NA
2p  1.0002  NA  NA
3p  1.0003  NA  NA
4p  1.0004  NA  NA
5p  1.0005  NA  NA
6p  1.0006  NA  NA
7p  1.0007  NA  NA
8p  1.0008  NA  NA
9p  1.0009  NA  NA
10p  1.0010  NA  NA
11p  1.0011  NA  NA
12p  1.0012  NA  NA
13p  1.0013  NA  NA
14p  1.0014  NA  NA
15p  1.0015  NA  NA
16p  1.0016  NA  NA
17p  1.0017  NA  NA
18p  1.0018  NA  NA
19p  1.0019  NA  NA
20p  1.0020  NA  NA
21p  1.0021  NA  NA
22p  1.0022  NA  NA
23p  1.0023  NA  NA
24p  1.0024  NA  NA
25p  1.0025  NA  NA
26p  1.0026  NA  NA
27p  1.0027  NA  NA
28p  1.0028  NA  NA
29p  1.0029  NA  NA
30p  1.0030  NA  NA
31p  1.0031  NA  NA
32p  1.0032  NA  NA
33p  1.0033  NA  NA
34p  1.0034  NA  NA
35p  1.0035  NA  NA
36p  1.0036  NA  NA
37p  1.0037  NA  NA
38p  1.0038  NA  NA
39p  1.0039  NA  NA
40p  1.0040  NA  NA
41p  1.0041  NA  NA
42p  1.0042  NA  NA
43p  1.0043  NA  NA
44p  1.0044  NA  NA
45p  1.0045  NA  NA
46p  1.0046  NA  NA
47p  1.0047  NA  NA
48p  1.0048  NA  NA
49p  1.0049  NA  NA
50p  1.0050  NA  NA
51p  1.0051  NA  NA
52p  1.0052  NA  NA
53p  1.0053  NA  NA
54p  1.0054  NA  NA
55p  1.0055  NA  NA
56p  1.0056  NA  NA
57p  1.0057  NA  NA
58p  1.0058  NA  NA
59p  1.0059  NA  NA
60p  1.0060  NA  NA
61p  1.0061  NA  NA
62p  1.0062  NA  NA
63p  1.0063  NA  NA
64p  1.0064  NA  NA
65p  1.0065  NA  NA
66p  1.0066  NA  NA
67p  1.0067  NA  NA
68p  1.0068  NA  NA
69p  1.0069  NA  NA
70p  1.0070  NA  NA
71p  1.0071  NA  NA
72p  1.0072  NA  NA
73p  1.0073  NA  NA
74p  1.0074  NA  NA
75p  1.0075  NA  NA
76p  1.0076  NA  NA
77p  1.0077  NA  NA
78p  1.0078  NA  NA
79p  1.0079  NA  NA
80p  1.0080  NA  NA
81p  1.0081  NA  NA
82p  1.0082  NA  NA
83p  1.0083  NA  NA
84p  1.0084  NA  NA
85p  1.0085  NA  NA
86p  1.0086  NA  NA
87p  1.0087  NA  NA
88p  1.0088  NA  NA
89p  1.0089  NA  NA
90p  1.0090  NA  NA
91p  1.0091  NA  NA
92p  1.0092  NA  NA
93p  1.0093  NA  NA
94p  1.0094  NA  NA
95p  1.0095  NA  NA
96p  1.0096  NA  NA
97p  1.0097  NA  NA
98p  1.0098  NA  NA
99p  1.0099  NA  NA
100p  1.0100  NA  NA
101p  1.0101  NA  NA
102p  1.0102  NA  NA
103p  1.0103  NA  NA
104p  1.0104  NA  NA
105p  1.0105  NA  NA
106p  1.0106  NA  NA
107p  1.0107  NA  NA
108p  1.0108  NA  NA
109p  1.0109  NA  NA
110p  1.0110  NA  NA
111p  1.0111  NA  NA
112p  1.0112  NA  NA
113p  1.0113  NA  NA
114p  1.0114  NA  NA
115p  1.0115  NA  NA
116p  1.0116  NA  NA
117p  1.0117  NA  NA
118p  1.0118  NA  NA
119p  1.0119  NA  NA
120p  1.0120  NA  NA
121p  1.0121  NA  NA
122p  1.0122  NA  NA
123p  1.0123  NA  NA
124p  1.0124  NA  NA
125p  1.0125  NA  NA
126p  1.0126  NA  NA
127p  1.0127  NA  NA
128p  1.0128  NA  NA
129p  1.0129  NA  NA
130p  1.0130  NA  NA
131p  1.0131  NA  NA
132p  1.0132  NA  NA
133p  1.0133  NA  NA
134p  1.0134  NA  NA
135p  1.0135  NA  NA
136p  1.0136  NA  NA
137p  1.0137  NA  NA
138p  1.0138  NA  NA
139p  1.0139  NA  NA
140p  1.0140  NA  NA
141p  1.0141  NA  NA
142p  1.0142  NA  NA
143p  1.0143  NA  NA
144p  1.0144  NA  NA
145p  1.0145  NA  NA
146p  1.0146  NA  NA
147p  1.0147  NA  NA
148p  1.0148  NA  NA
149p  1.0149  NA  NA
150p  1.0150  NA  NA
151p  1.0151  NA  NA
152p  1.0152  NA  NA
153p  1.0153  NA  NA
154p  1.0154  NA  NA
155p  1.0155  NA  NA
156p  1.0156  NA  NA
157p  1.0157  NA  NA
158p  1.0158  NA  NA
159p  1.0159  NA  NA
160p  1.0160  NA  NA
161p  1.0161  NA  NA
162p  1.0162  NA  NA
163p  1.0163  NA  NA
164p  1.0164  NA  NA
165p  1.0165  NA  NA
166p  1.0166  NA  NA
167p  1.0167  NA  NA
168p  1.0168  NA  NA
169p  1.0169  NA  NA
170p  1.0170  NA  NA
171p  1.0171  NA  NA
172p  1.0172  NA  NA
173p  1.0173  NA  NA
174p  1.0174  NA  NA
175p  1.0175  NA  NA
176p  1.0176  NA  NA
177p  1.0177  NA  NA
178p  1.0178  NA  NA
179p  1.0179  NA  NA
180p  1.0180  NA  NA
181p  1.0181  NA  NA
182p  1.0182  NA  NA
183p  1.0183  NA  NA
184p  1.0184  NA  NA
185p  1.0185  NA  NA
186p  1.0186  NA  NA
187p  1.0187  NA  NA
188p  1.0188  NA  NA
189p  1.0189  NA  NA
190p  1.0190  NA  NA
191p  1.0191  NA  NA
192p  1.0192  NA  NA
193p  1.0193  NA  NA
194p  1.0194  NA  NA
195p  1.0195  NA  NA
196p  1.0196  NA  NA
197p  1.0197  NA  NA
198p  1.0198  NA  NA
199p  1.0199  NA  NA
200p  1.0200  NA  NA
201p  1.0201  NA  NA
202p  1.0202  NA  NA
203p  1.0203  NA  NA
204p  1.0204  NA  NA
205p  1.0205  NA  NA
206p  1.0206  NA  NA
207p  1.0207  NA  NA
208p  1.0208  NA  NA
209p  1.0209  NA  NA
210p  1.0210  NA  NA
211p  1.0211  NA  NA
212p  1.0212  NA  NA
213p  1.0213  NA  NA
214p  1.0214  NA  NA
215p  1.0215  NA  NA
216p  1.0216  NA  NA
217p  1.0217  NA  NA
218p  1.0218  NA  NA
219p  1.0219  NA  NA
220p  1.0220  NA  NA
221p  1.0221  NA  NA
222p  1.0222  NA  NA
223p  1.0223  NA  NA
224p  1.0224  NA  NA
225p  1.0225  NA  NA
226p  1.0226  NA  NA
227p  1.0227  NA  NA
228p  1.0228  NA  NA
229p  1.0229  NA  NA
230p  1.0230  NA  NA
231p  1.0231  NA  NA
232p  1.0232  NA  NA
233p  1.0233  NA  NA
234p  1.0234  NA  NA
235p  1.0235  NA  NA
236p  1.0236  NA  NA
237p  1.0237  NA  NA
238p  1.0238  NA  NA
239p  1.0239  NA  NA
240p  1.0240  NA  NA
241p  1.0241  NA  NA
242p  1.0242  NA  NA
243p  1.0243  NA  NA
244p  1.0244  NA  NA
245p  1.0245  NA  NA
246p  1.0246  NA  NA
247p  1.0247  NA  NA
248p  1.0248  NA  NA
249p  1.0249  NA  NA
250p  1.0250  NA  NA
251p  1.0251  NA  NA
252p  1.0252  NA  NA
253p  1.0253  NA  NA
254p  1.0254  NA  NA
255p  1.0255  NA  NA
256p  1.0256  NA  NA
257p  1.0257  NA  NA
258p  1.0258  NA  NA
259p  1.0259  NA  NA
260p  1.0260  NA  NA
261p  1.0261  NA  NA
262p  1.0262  NA  NA
263p  1.0263  NA  NA
264p  1.0264  NA  NA
265p  1.0265  NA  NA
266p  1.0266  NA  NA
267p  1.0267  NA  NA
268p  1.0268  NA  NA
269p  1.0269  NA  NA
270p  1.0270  NA  NA
271p  1.0271  NA  NA
272p  1.0272  NA  NA
273p  1.0273  NA  NA
274p  1.0274  NA  NA
275p  1.0275  NA  NA
276p  1.0276  NA  NA
277p  1.0277  NA  NA
278p  1.0278  NA  NA
279p  1.0279  NA  NA
280p  1.0280  NA  NA
281p  1.0281  NA  NA
282p  1.0282  NA  NA
283p  1.0283  NA  NA
284p  1.0284  NA  NA
285p  1.0285  NA  NA
286p  1.0286  NA  NA
287p  1.0287  NA  NA
288p  1.0288  NA  NA
289p  1.0289  NA  NA
290p  1.0290  NA  NA
291p  1.0291  NA  NA
292p  1.0292  NA  NA
293p  1.0293  NA  NA
294p  1.0294  NA  NA
295p  1.0295  NA  NA
296p  1.0296  NA  NA
297p  1.0297  NA  NA
298p  1.0298  NA  NA
299p  1.0299  NA  NA
300p  1.0300  NA  NA
301p  1.0301  NA  NA
302p  1.0302  NA  NA
303p  1.0303  NA  NA
304p  1.0304  NA  NA
305p  1.0305  NA  NA
306p  1.0306  NA  NA
307p  1.0307  NA  NA
308p  1.0308  NA  NA
309p  1.0309  NA  NA
310p  1.0310  NA  NA
311p  1.0311  NA  NA
312p  1.0312  NA  NA
313p  1.0313  NA  NA
314p  1.0314  NA  NA
315p  1.0315  NA  NA
316p  1.0316  NA  NA
317p  1.0317  NA  NA
318p  1.0318  NA  NA
319p  1.0319  NA  NA
320p  1.0320  NA  NA
321p  1.0321  NA  NA
322p  1.0322  NA  NA
323p  1.0323  NA  NA
324p  1.0324  NA  NA
325p  1.0325  NA  NA
326p  1.0326  NA  NA
327p  1.0327  NA  NA
328p  1.0328  NA  NA
329p  1.0329  NA  NA
330p  1.0330  NA  NA
331p  1.0331  NA  NA
332p  1.0332  NA  NA
333p  1.0333  NA  NA
334p  1.0334  NA  NA
335p  1.0335  NA  NA
336p  1.0336  NA  NA
337p  1.0337  NA  NA
338p  1.0338  NA  NA
339p  1.0339  NA  NA
340p  1.0340  NA  NA
341p  1.0341  NA  NA
342p  1.0342  NA  NA
343p  1.0343  NA  NA
344p  1.0344  NA  NA
345p  1.0345  NA  NA
346p  1.0346  NA  NA
347p  1.0347  NA  NA
348p  1.0348  NA  NA
349p  1.0349  NA  NA
350p  1.0350  NA  NA
351p  1.0351  NA  NA
352p  1.0352  NA  NA
353p  1.0353  NA  NA
354p  1.0354  NA  NA
355p  1.0355  NA  NA
356p  1.0356  NA  NA
357p  1.0357  NA  NA
358p  1.0358  NA  NA
359p  1.0359  NA  NA
360p  1.0360  NA  NA
361p  1.0361  NA  NA
362p  1.0362  NA  NA
363p  1.0363  NA  NA
364p  1.0364  NA  NA
365p  1.0365  NA  NA
366p  1.0366  NA  NA
367p  1.0367  NA  NA
368p  1.0368  NA  NA
369p  1.0369  NA  NA
370p  1.0370  NA  NA
371p  1.0371  NA  NA
372p  1.0372  NA  NA
373p  1.0373  NA  NA
374p  1.0374  NA  NA
375p  1.0375  NA  NA
376p  1.0376  NA  NA
377p  1.0377  NA  NA
378p  1.0378  NA  NA
379p  1.0379  NA  NA
380p  1.0380  NA  NA
381p  1.0381  NA  NA
382p  1.0382  NA  NA
383p  1.0383  NA  NA
384p  1.0384  NA  NA
385p  1.0385  NA  NA
386p  1.0386  NA  NA
387p  1.0387  NA  NA
388p  1.0388  NA  NA
389p  1.0389  NA  NA
390p  1.0390  NA  NA
391p  1.0391  NA  NA
392p  1.0392  NA  NA
393p  1.0393  NA  NA
394p  1.0394  NA  NA
395p  1.0395  NA  NA
396p  1.0396  NA  NA
397p  1.0397  NA  NA
398p  1.0398  NA  NA
399p  1.0399  NA  NA
400p  1.0400  NA  NA
401p  1.0401  NA  NA
402p  1.0402  NA  NA
403p  1.0403  NA  NA
404p  1.0404  NA  NA
405p  1.0405  NA  NA
406p  1.0406  NA  NA
407p  1.0407  NA  NA
408p  1.0408  NA  NA
409p  1.0409  NA  NA
410p  1.0410  NA  NA
411p  1.0411  NA  NA
412p  1.0412  NA  NA
413p  1.0413  NA  NA
414p  1.0414  NA  NA
415p  1.0415  NA  NA
416p  1.0416  NA  NA
417p  1.0417  NA  NA
418p  1.0418  NA  NA
419p  1.0419  NA  NA
420p  1.0420  NA  NA
421p  1.0421  NA  NA
422p  1.0422  NA  NA
423p  1.0423  NA  NA
424p  1.0424  NA  NA
425p  1.0425  NA  NA
426p  1.0426  NA  NA
427p  1.0427  NA  NA
428p  1.0428  NA  NA
429p  1.0429  NA  NA
430p  1.0430  NA  NA
431p  1.0431  NA  NA
432p  1.0432  NA  NA
433p  1.0433  NA  NA
434p  1.0434  NA  NA
435p  1.0435  NA  NA
436p  1.0436  NA  NA
437p  1.0437  NA  NA
438p  1.0438  NA  NA
439p  1.0439  NA  NA
440p  1.0440  NA  NA
441p  1.0441  NA  NA
442p  1.0442  NA  NA
443p  1.0443  NA  NA
444p  1.0444  NA  NA
445p  1.0445  NA  NA
446p  1.0446  NA  NA
447p  1.0447  NA  NA
448p  1.0448  NA  NA
449p  1.0449  NA  NA
450p  1.0450  NA  NA
451p  1.0451  NA  NA
452p  1.0452  NA  NA
453p  1.0453  NA  NA
454p  1.0454  NA  NA
455p  1.0455  NA  NA
456p  1.0456  NA  NA
457p  1.0457  NA  NA
458p  1.0458  NA  NA
459p  1.0459  NA  NA
460p  1.0460  NA  NA
461p  1.0461  NA  NA
462p  1.0462  NA  NA
463p  1.0463  NA  NA
464p  1.0464  NA  NA
465p  1.0465  NA  NA
466p  1.0466  NA  NA
467p  1.0467  NA  NA
468p  1.0468  NA  NA
469p  1.0469  NA  NA
470p  1.0470  NA  NA
471p  1.0471  NA  NA
472p  1.0472  NA  NA
473p  1.0473  NA  NA
474p  1.0474  NA  NA
475p  1.0475  NA  NA
476p  1.0476  NA  NA
477p  1.0477  NA  NA
478p  1.0478  NA  NA
479p  1.0479  NA  NA
480p  1.0480  NA  NA
481p  1.0481  NA  NA
482p  1.0482  NA  NA
483p  1.0483  NA  NA
484p  1.0484  NA  NA
485p  1.0485  NA  NA
486p  1.0486  NA  NA
487p  1.0487  NA  NA
488p  1.0488  NA  NA
489p  1.0489  NA  NA
490p  1.0490  NA  NA
491p  1.0491  NA  NA
492p  1.0492  NA  NA
493p  1.0493  NA  NA
494p  1.0494  NA  NA
495p  1.0495  NA  NA
496p  1.0496  NA  NA
497p  1.0497  NA  NA
498p  1.0498  NA  NA
499p  1.0499  NA  NA
500p  1.0500  NA  NA
501p  1.0501  NA  NA
502p  1.0502  NA  NA
503p  1.0503  NA  NA
504p  1.0504  NA  NA
505p  1.0505  NA  NA
506p  1.0506  NA  NA
507p  1.0507  NA  NA
508p  1.0508  NA  NA
509p  1.0509  NA  NA
510p  1.0510  NA  NA
511p  1.0511  NA  NA
512p  1.0512  NA  NA
513p  1.0513  NA  NA
514p  1.0514  NA  NA
515p  1.0515  NA  NA
516p  1.0516  NA  NA
517p  1.0517  NA  NA
518p  1.0518  NA  NA
519p  1.0519  NA  NA
520p  1.0520  NA  NA
521p  1.0521  NA  NA
522p  1.0522  NA  NA
523p  1.0523  NA  NA
524p  1.0524  NA  NA
525p  1.0525  NA  NA
526p  1.0526  NA  NA
527p  1.0527  NA  NA
528p  1.0528  NA  NA
529p  1.0529  NA  NA
530p  1.0530  NA  NA
531p  1.0531  NA  NA
532p  1.0532  NA  NA
533p  1.0533  NA  NA
534p  1.0534  NA  NA
535p  1.0535  NA  NA
536p  1.0536  NA  NA
537p  1.0537  NA  NA
538p  1.0538  NA  NA
539p  1.0539  NA  NA
540p  1.0540  NA  NA
541p  1.0541  NA  NA
542p  1.0542  NA  NA
543p  1.0543  NA  NA
544p  1.0544  NA  NA
545p  1.0545  NA  NA
546p  1.0546  NA  NA
547p  1.0547  NA  NA
548p  1.0548  NA  NA
549p  1.0549  NA  NA
550p  1.0550  NA  NA
551p  1.0551  NA  NA
552p  1.0552  NA  NA
553p  1.0553  NA  NA
554p  1.0554  NA  NA
555p  1.0555  NA  NA
556p  1.0556  NA  NA
557p  1.0557  NA  NA
558p  1.0558  NA  NA
559p  1.0559  NA  NA
560p  1.0560  NA  NA
561p  1.0561  NA  NA
562p  1.0562  NA  NA
563p  1.0563  NA  NA
564p  1.0564  NA  NA
565p  1.0565  NA  NA
566p  1.0566  NA  NA
567p  1.0567  NA  NA
568p  1.0568  NA  NA
569p  1.0569  NA  NA
570p  1.0570  NA  NA
571p  1.0571  NA  NA
572p  1.0572  NA  NA
573p  1.0573  NA  NA
574p  1.0574  NA  NA
575p  1.0575  NA  NA
576p  1.0576  NA  NA
577p  1.0577  NA  NA
578p  1.0578  NA  NA
579p  1.0579  NA  NA
580p  1.0580  NA  NA
581p  1.0581  NA  NA
582p  1.0582  NA  NA
583p  1.0583  NA  NA
584p  1.0584  NA  NA
585p  1.0585  NA  NA
586p  1.0586  NA  NA
587p  1.0587  NA  NA
588p  1.0588  NA  NA
589p  1.0589  NA  NA
590p  1.0590  NA  NA
591p  1.0591  NA  NA
592p  1.0592  NA  NA
593p  1.0593  NA  NA
594p  1.0594  NA  NA
595p  1.0595  NA  NA
596p  1.0596  NA  NA
597p  1.0597  NA  NA
598p  1.0598  NA  NA
599p  1.0599  NA  NA
600p  1.0600  NA  NA
601p  1.0601  NA  NA
602p  1.0602  NA  NA
603p  1.0603  NA  NA
604p  1.0604  NA  NA
605p  1.0605  NA  NA
606p  1.0606  NA  NA
607p  1.0607  NA  NA
608p  1.0608  NA  NA
609p  1.0609  NA  NA
610p  1.0610  NA  NA
611p  1.0611  NA  NA
612p  1.0612  NA  NA
613p  1.0613  NA  NA
614p  1.0614  NA  NA
615p  1.0615  NA  NA
616p  1.0616  NA  NA
617p  1.0617  NA  NA
618p  1.0618  NA  NA
619p  1.0619  NA  NA
620p  1.0620  NA  NA
621p  1.0621  NA  NA
622p  1.0622  NA  NA
623p  1.0623  NA  NA
624p  1.0624  NA  NA
625p  1.0625  NA  NA
626p  1.0626  NA  NA
627p  1.0627  NA  NA
628p  1.0628  NA  NA
629p  1.0629  NA  NA
630p  1.0630  NA  NA
631p  1.0631  NA  NA
632p  1.0632  NA  NA
633p  1.0633  NA  NA
634p  1.0634  NA  NA
635p  1.0635  NA  NA
636p  1.0636  NA  NA
637p  1.0637  NA  NA
638p  1.0638  NA  NA
639p  1.0639  NA  NA
640p  1.0640  NA  NA
641p  1.0641  NA  NA
642p  1.0642  NA  NA
643p  1.0643  NA  NA
644p  1.0644  NA  NA
645p  1.0645  NA  NA
646p  1.0646  NA  NA
647p  1.0647  NA  NA
648p  1.0648  NA  NA
649p  1.0649  NA  NA
650p  1.0650  NA  NA
651p  1.0651  NA  NA
652p  1.0652  NA  NA
653p  1.0653  NA  NA
654p  1.0654  NA  NA
655p  1.0655  NA  NA
656p  1.0656  NA  NA
657p  1.0657  NA  NA
658p  1.0658  NA  NA
659p  1.0659  NA  NA
660p  1.0660  NA  NA
661p  1.0661  NA  NA
662p  1.0662  NA  NA
663p  1.0663  NA  NA
664p  1.0664  NA  NA
665p  1.0665  NA  NA
666p  1.0666  NA  NA
667p  1.0667  NA  NA
668p  1.0668  NA  NA
669p  1.0669  NA  NA
670p  1.0670  NA  NA
671p  1.0671  NA  NA
672p  1.0672  NA  NA
673p  1.0673  NA  NA
674p  1.0674  NA  NA
675p  1.0675  NA  NA
676p  1.0676  NA  NA
677p  1.0677  NA  NA
678p  1.0678  NA  NA
679p  1.0679  NA  NA
680p  1.0680  NA  NA
681p  1.0681  NA  NA
682p  1.0682  NA  NA
683p  1.0683  NA  NA
684p  1.0684  NA  NA
685p  1.0685  NA  NA
686p  1.0686  NA  NA
687p  1.0687  NA  NA
688p  1.0688  NA  NA
689p  1.0689  NA  NA
690p  1.0690  NA  NA
691p  1.0691  NA  NA
692p  1.0692  NA  NA
693p  1.0693  NA  NA
694p  1.0694  NA  NA
695p  1.0695  NA  NA
696p  1.0696  NA  NA
697p  1.0697  NA  NA
698p  1.0698  NA  NA
699p  1.0699  NA  NA
700p  1.0700  NA  NA
701p  1.0701  NA  NA
702p  1.0702  NA  NA
703p  1.0703  NA  NA
704p  1.0704  NA  NA
705p  1.0705  NA  NA
706p  1.0706  NA  NA
707p  1.0707  NA  NA
708p  1.0708  NA  NA
709p  1.0709  NA  NA
710p  1.0710  NA  NA
711p  1.0711  NA  NA
712p  1.0712  NA  NA
713p  1.0713  NA  NA
714p  1.0714  NA  NA
715p  1.0715  NA  NA
716p  1.0716  NA  NA
717p  1.0717  NA  NA
718p  1.0718  NA  NA
719p  1.0719  NA  NA
720p  1.0720  NA  NA
721p  1.0721  NA  NA
722p  1.0722  NA  NA
723p  1.0723  NA  NA
724p  1.0724  NA  NA
725p  1.0725  NA  NA
726p  1.0726  NA  NA
727p  1.0727  NA  NA
728p  1.0728  NA  NA
729p  1.0729  NA  NA
730p  1.0730  NA  NA
731p  1.0731  NA  NA
732p  1.0732  NA  NA
733p  1.0733  NA  NA
734p  1.0734  NA  NA
735p  1.0735  NA  NA
736p  1.0736  NA  NA
737p  1.0737  NA  NA
738p  1.0738  NA  NA
739p  1.0739  NA  NA
740p  1.0740  NA  NA
741p  1.0741  NA  NA
742p  1.0742  NA  NA
743p  1.0743  NA  NA
744p  1.0744  NA  NA
745p  1.0745  NA  NA
746p  1.0746  NA  NA
747p  1.0747  NA  NA
748p  1.0748  NA  NA
749p  1.0749  NA  NA
750p  1.0750  NA  NA
751p  1.0751  NA  NA
752p  1.0752  NA  NA
753p  1.0753  NA  NA
754p  1.0754  NA  NA
755p  1.0755  NA  NA
756p  1.0756  NA  NA
757p  1.0757  NA  NA
758p  1.0758  NA  NA
759p  1.0759  NA  NA
760p  1.0760  NA  NA
761p  1.0761  NA  NA
762p  1.0762  NA  NA
763p  1.0763  NA  NA
764p  1.0764  NA  NA
765p  1.0765  NA  NA
766p  1.0766  NA  NA
767p  1.0767  NA  NA
768p  1.0768  NA  NA
769p  1.0769  NA  NA
770p  1.0770  NA  NA
771p  1.0771  NA  NA
772p  1.0772  NA  NA
773p  1.0773  NA  NA
774p  1.0774  NA  NA
775p  1.0775  NA  NA
776p  1.0776  NA  NA
777p  1.0777  NA  NA
778p  1.0778  NA  NA
779p  1.0779  NA  NA
780p  1.0780  NA  NA
781p  1.0781  NA  NA
782p  1.0782  NA  NA
783p  1.0783  NA  NA
784p  1.0784  NA  NA
785p  1.0785  NA  NA
786p  1.0786  NA  NA
787p  1.0787  NA  NA
788p  1.0788  NA  NA
789p  1.0789  NA  NA
790p  1.0790  NA  NA
791p  1.0791  NA  NA
792p  1.0792  NA  NA
793p  1.0793  NA  NA
794p  1.0794  NA  NA
795p  1.0795  NA  NA
796p  1.0796  NA  NA
797p  1.0797  NA  NA
798p  1.0798  NA  NA
799p  1.0799  NA  NA
800p  1.0800  NA  NA
801p  1.0801  NA  NA
802p  1.0802  NA  NA
803p  1.0803  NA  NA
804p  1.0804  NA  NA
805p  1.0805  NA  NA
806p  1.0806  NA  NA
807p  1.0807  NA  NA
808p  1.0808  NA  NA
809p  1.0809  NA  NA
810p  1.0810  NA  NA
811p  1.0811  NA  NA
812p  1.0812  NA  NA
813p  1.0813  NA  NA
814p  1.0814  NA  NA
815p  1.0815  NA  NA
816p  1.0816  NA  NA
817p  1.0817  NA  NA
818p  1.0818  NA  NA
819p  1.0819  NA  NA
820p  1.0820  NA  NA
821p  1.0821  NA  NA
822p  1.0822  NA  NA
823p  1.0823  NA  NA
824p  1.0824  NA  NA
825p  1.0825  NA  NA
826p  1.0826  NA  NA
827p  1.0827  NA  NA
828p  1.0828  NA  NA
829p  1.0829  NA  NA
830p  1.0830  NA  NA
831p  1.0831  NA  NA
832p  1.0832  NA  NA
833p  1.0833  NA  NA
834p  1.0834  NA  NA
835p  1.0835  NA  NA
836p  1.0836  NA  NA
837p  1.0837  NA  NA
838p  1.0838  NA  NA
839p  1.0839  NA  NA
840p  1.0840  NA  NA
841p  1.0841  NA  NA
842p  1.0842  NA  NA
843p  1.0843  NA  NA
844p  1.0844  NA  NA
845p  1.0845  NA  NA
846p  1.0846  NA  NA
847p  1.0847  NA  NA
848p  1.0848  NA  NA
849p  1.0849  NA  NA
850p  1.0850  NA  NA
851p  1.0851  NA  NA
852p  1.0852  NA  NA
853p  1.0853  NA  NA
854p  1.0854  NA  NA
855p  1.0855  NA  NA
856p  1.0856  NA  NA
857p  1.0857  NA  NA
858p  1.0858  NA  NA
859p  1.0859  NA  NA
860p  1.0860  NA  NA
861p  1.0861  NA  NA
862p  1.0862  NA  NA
863p  1.0863  NA  NA
864p  1.0864  NA  NA
865p  1.0865  NA  NA
866p  1.0866  NA  NA
867p  1.0867  NA  NA
868p  1.0868  NA  NA
869p  1.0869  NA  NA
870p  1.0870  NA  NA
871p  1.0871  NA  NA
872p  1.0872  NA  NA
873p  1.0873  NA  NA
874p  1.0874  NA  NA
875p  1.0875  NA  NA
876p  1.0876  NA  NA
877p  1.0877  NA  NA
878p  1.0878  NA  NA
879p  1.0879  NA  NA
880p  1.0880  NA  NA
881p  1.0881  NA  NA
882p  1.0882  NA  NA
883p  1.0883  NA  NA
884p  1.0884  NA  NA
885p  1.0885  NA  NA
886p  1.0886  NA  NA
887p  1.0887  NA  NA
888p  1.0888  NA  NA
889p  1.0889  NA  NA
890p  1.0890  NA  NA
891p  1.0891  NA  NA
892p  1.0892  NA  NA
893p  1.0893  NA  NA
894p  1.0894  NA  NA
895p  1.0895  NA  NA
896p  1.0896  NA  NA
897p  1.0897  NA  NA
898p  1.0898  NA  NA
899p  1.0899  NA  NA
900p  1.0900  NA  NA
901p  1.0901  NA  NA
902p  1.0902  NA  NA
903p  1.0903  NA  NA
904p  1.0904  NA  NA
905p  1.0905  NA  NA
906p  1.0906  NA  NA
907p  1.0907  NA  NA
908p  1.0908  NA  NA
909p  1.0909  NA  NA
910p  1.0910  NA  NA
911p  1.0911  NA  NA
912p  1.0912  NA  NA
913p  1.0913  NA  NA
914p  1.0914  NA  NA
915p  1.0915  NA  NA
916p  1.0916  NA  NA
917p  1.0917  NA  NA
918p  1.0918  NA  NA
919p  1.0919  NA  NA
920p  1.0920  NA  NA
921p  1.0921  NA  NA
922p  1.0922  NA  NA
923p  1.0923  NA  NA
924p  1.0924  NA  NA
925p  1.0925  NA  NA
926p  1.0926  NA  NA
927p  1.0927  NA  NA
928p  1.0928  NA  NA
929p  1.0929  NA  NA
930p  1.0930  NA  NA
931p  1.0931  NA  NA
932p  1.0932  NA  NA
933p  1.0933  NA  NA
934p  1.0934  NA  NA
935p  1.0935  NA  NA
936p  1.0936  NA  NA
937p  1.0937  NA  NA
938p  1.0938  NA  NA
939p  1.0939  NA  NA
940p  1.0940  NA  NA
941p  1.0941  NA  NA
942p  1.0942  NA  NA
943p  1.0943  NA  NA
944p  1.0944  NA  NA
945p  1.0945  NA  NA
946p  1.0946  NA  NA
947p  1.0947  NA  NA
948p  1.0948  NA  NA
949p  1.0949  NA  NA
950p  1.0950  NA  NA
951p  1.0951  NA  NA
952p  1.0952  NA  NA
953p  1.0953  NA  NA
954p  1.0954  NA  NA
955p  1.0955  NA  NA
956p  1.0956  NA  NA
957p  1.0957  NA  NA
958p  1.0958  NA  NA
959p  1.0959  NA  NA
960p  1.0960  NA  NA
961p  1.0961  NA  NA
962p  1.0962  NA  NA
963p  1.0963  NA  NA
964p  1.0964  NA  NA
965p  1.0965  NA  NA
966p  1.0966  NA  NA
967p  1.0967  NA  NA
968p  1.0968  NA  NA
969p  1.0969  NA  NA
970p  1.0970  NA  NA
971p  1.0971  NA  NA
972p  1.0972  NA  NA
973p  1.0973  NA  NA
974p  1.0974  NA  NA
975p  1.0975  NA  NA
976p  1.0976  NA  NA
977p  1.0977  NA  NA
978p  1.0978  NA  NA
979p  1.0979  NA  NA
980p  1.0980  NA  NA
981p  1.0981  NA  NA
982p  1.0982  NA  NA
983p  1.0983  NA  NA
984p  1.0984  NA  NA
985p  1.0985  NA  NA
986p  1.0986  NA  NA
987p  1.0987  NA  NA
988p  1.0988  NA  NA
989p  1.0989  NA  NA
990p  1.0990  NA  NA
991p  1.0991  NA  NA
992p  1.0992  NA  NA
993p  1.0993  NA  NA
994p  1.0994  NA  NA
995p  1.0995  NA  NA
996p  1.0996  NA  NA
997p  1.0997  NA  NA
998p  1.0998  NA  NA
999p  1.0999  NA  NA
1000p  1.1000  NA  NA

[Rising Waveform]
R_fixture = 50.00
V_fixture = 3.300
V_fixture_min = 3.000
V_fixture_max = 3.600
| time              V(typ)      V(min)      V(max)
0                   1.6789      1.4987      1.8765
98.7p               2.2345      1.9876      2.4567
354.3p              2.9876      2.6543      3.3012
876.5p              3.2101      2.9012      3.5123
1.8n                3.2467      2.9345      3.5567

[Falling Waveform]
R_fixture = 50.00
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time              V(typ)      V(min)      V(max)
0                   1.5987      1.4123      1.7891
123.4p              1.2109      1.0987      1.3456
398.7p              432.10m     398.70m     512.30m
912.3p              56.700m     45.600m     67.800m
1.9n                13.400m     11.100m     16.200m

[Falling Waveform]
R_fixture = 50.00
V_fixture = 3.300
V_fixture_min = 3.000
V_fixture_max = 3.600
| time              V(typ)      V(min)      V(max)
0                   3.2876      2.9789      3.5789
111.1p              2.8765      2.5432      3.1234
377.7p              2.0123      1.8012      2.2456
888.8p              1.7234      1.5678      1.9012
1.7n                1.6912      1.5234      1.8654

[End]
