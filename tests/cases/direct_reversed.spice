* net_small with its second victim segment written from tap 2 to tap 1
.subckt net_small v0 v3 n0 n3
.model met1 r
Rv1 v0 v1 5.35714 met1 l=6u w=0.14u
Rv2 v2 v1 5.35714 met1 l=6u w=0.14u
Rv3 v2 v3 5.35714 met1 l=6u w=0.14u
Rn1 n0 n1 5.35714 met1 l=6u w=0.14u
Rn2 n1 n2 5.35714 met1 l=6u w=0.14u
Rn3 n2 n3 5.35714 met1 l=6u w=0.14u
Cv0 v0 0 1.3898e-16
Cv1 v1 0 2.7796e-16
Cv2 v2 0 2.7796e-16
Cv3 v3 0 1.3898e-16
Cn0 n0 0 1.3898e-16
Cn1 n1 0 2.7796e-16
Cn2 n2 0 2.7796e-16
Cn3 n3 0 1.3898e-16
Cc0 v0 n0 3.3846e-16
Cc1 v1 n1 6.7692e-16
Cc2 v2 n2 6.7692e-16
Cc3 v3 n3 3.3846e-16
.ends net_small
