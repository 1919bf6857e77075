* lumped loads of the other 15 columns on the control's lines and the word lines

.subckt other_columns wlwr drven fullq rz biasen pchl rden wlrd pchgb sae
+ wwl0 rwl0 wwl1 rwl1 wwl2 rwl2 wwl3 rwl3 wwl4 rwl4 wwl5 rwl5 wwl6 rwl6 wwl7 rwl7
+ wwl8 rwl8 wwl9 rwl9 wwl10 rwl10 wwl11 rwl11 wwl12 rwl12 wwl13 rwl13 wwl14 rwl14 wwl15 rwl15
cwlwr wlwr 0 145f
cdrven drven 0 178f
cfullq fullq 0 112f
crz rz 0 112f
cbiasen biasen 0 122f
cpchl pchl 0 94f
crden rden 0 178f
cwlrd wlrd 0 178f
cpchgb pchgb 0 112f
csae sae 0 206f
cwwl0 wwl0 0 25f
crwl0 rwl0 0 25f
cwwl1 wwl1 0 25f
crwl1 rwl1 0 25f
cwwl2 wwl2 0 25f
crwl2 rwl2 0 25f
cwwl3 wwl3 0 25f
crwl3 rwl3 0 25f
cwwl4 wwl4 0 25f
crwl4 rwl4 0 25f
cwwl5 wwl5 0 25f
crwl5 rwl5 0 25f
cwwl6 wwl6 0 25f
crwl6 rwl6 0 25f
cwwl7 wwl7 0 25f
crwl7 rwl7 0 25f
cwwl8 wwl8 0 25f
crwl8 rwl8 0 25f
cwwl9 wwl9 0 25f
crwl9 rwl9 0 25f
cwwl10 wwl10 0 25f
crwl10 rwl10 0 25f
cwwl11 wwl11 0 25f
crwl11 rwl11 0 25f
cwwl12 wwl12 0 25f
crwl12 rwl12 0 25f
cwwl13 wwl13 0 25f
crwl13 rwl13 0 25f
cwwl14 wwl14 0 25f
crwl14 rwl14 0 25f
cwwl15 wwl15 0 25f
crwl15 rwl15 0 25f
.ends other_columns
