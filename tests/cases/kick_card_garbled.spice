.model matin_follower_fitted matin_follower_va
+ gm1=1.9e-4 cc=eight_picofarad
