# Sampler sizes, set by hand from workshop runs of the series switch (0.9 um and 0.3 um at 0.13 um, C_H 4.8 pF, C_B 1 pF); hydragate-sizer will write this file.
set sizes {
    Mswitch_in   {w 0.9  l 0.13 ng 1 m 1}
    Mswitch_out  {w 0.3  l 0.13 ng 1 m 1}
    Mdummy       {w 0.45 l 0.13 ng 1 m 1}
    Mpullup      {w 0.3  l 0.45 ng 1 m 1}
    Mpullup_late {w 0.3  l 0.45 ng 1 m 1}
    Mbottom_in   {w 0.3  l 0.45 ng 1 m 1}
    Mbottom_off  {w 0.5  l 0.45 ng 1 m 1}
    Mcharge      {w 1.0  l 0.45 ng 1 m 1}
    Mpass        {w 0.3  l 0.45 ng 1 m 1}
    Mgate_off    {w 0.3  l 0.45 ng 1 m 1}
    Mclock_p     {w 1.0  l 0.13 ng 1 m 1}
    Mclock_n     {w 0.5  l 0.13 ng 1 m 1}
    Mdelay1_p    {w 0.3  l 0.13 ng 1 m 1}
    Mdelay1_n    {w 0.15 l 0.13 ng 1 m 1}
    Mdelay2_p    {w 0.3  l 0.13 ng 1 m 1}
    Mdelay2_n    {w 0.15 l 0.13 ng 1 m 1}
    Mdelay3_p    {w 0.15 l 2.0  ng 1 m 1}
    Mdelay3_n    {w 0.15 l 2.0  ng 1 m 1}
    Mdelay4_p    {w 0.3  l 0.13 ng 1 m 1}
    Mdelay4_n    {w 0.15 l 0.13 ng 1 m 1}
    Mnor_pa      {w 1.0  l 0.13 ng 1 m 1}
    Mnor_pb      {w 1.0  l 0.13 ng 1 m 1}
    Mnor_na      {w 0.3  l 0.13 ng 1 m 1}
    Mnor_nb      {w 0.3  l 0.13 ng 1 m 1}
    Cboost       {w 26.0 l 26.0 m 1}
    Chold        {w 28.3 l 28.3 m 4}
    Cin          {w 25.8 l 25.8 m 1}
}
