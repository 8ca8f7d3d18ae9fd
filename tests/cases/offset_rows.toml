# The offset benches' rows that the report's tests read: the locked rows of amplifier 0 and the rows
# of amplifier 1 and of the undecided searches beside them

[[spec]]
name = "offset_mean_tt"
figure = "offset.offset_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "offset_sigma_tt"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "offset1_mean_tt"
figure = "offset.offset1_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "offset1_sigma_tt"
figure = "offset.offset1_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "offset_undecided_tt"
figure = "offset.undecided0"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "offset1_undecided_tt"
figure = "offset.undecided1"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "offset_mean_ss_cold"
figure = "offset.offset_mv"
samples = 40
statistic = "mean"
corners = ["ss_cold"]

[[spec]]
name = "offset_sigma_ss_cold"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
corners = ["ss_cold"]

[[spec]]
name = "offset1_mean_ss_cold"
figure = "offset.offset1_mv"
samples = 40
statistic = "mean"
corners = ["ss_cold"]

[[spec]]
name = "offset1_sigma_ss_cold"
figure = "offset.offset1_mv"
samples = 40
statistic = "sigma"
corners = ["ss_cold"]

[[spec]]
name = "offset_undecided_ss_cold"
figure = "offset.undecided0"
samples = 40
statistic = "mean"
corners = ["ss_cold"]

[[spec]]
name = "offset1_undecided_ss_cold"
figure = "offset.undecided1"
samples = 40
statistic = "mean"
corners = ["ss_cold"]

[[spec]]
name = "offset_mean_ff_hot"
figure = "offset.offset_mv"
samples = 40
statistic = "mean"
corners = ["ff_hot"]

[[spec]]
name = "offset_sigma_ff_hot"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
corners = ["ff_hot"]

[[spec]]
name = "offset1_mean_ff_hot"
figure = "offset.offset1_mv"
samples = 40
statistic = "mean"
corners = ["ff_hot"]

[[spec]]
name = "offset1_sigma_ff_hot"
figure = "offset.offset1_mv"
samples = 40
statistic = "sigma"
corners = ["ff_hot"]

[[spec]]
name = "offset_undecided_ff_hot"
figure = "offset.undecided0"
samples = 40
statistic = "mean"
corners = ["ff_hot"]

[[spec]]
name = "offset1_undecided_ff_hot"
figure = "offset.undecided1"
samples = 40
statistic = "mean"
corners = ["ff_hot"]

[[spec]]
name = "offset_mean_fs_cold"
figure = "offset.offset_mv"
samples = 40
statistic = "mean"
corners = ["fs_cold"]

[[spec]]
name = "offset_sigma_fs_cold"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
corners = ["fs_cold"]

[[spec]]
name = "offset1_mean_fs_cold"
figure = "offset.offset1_mv"
samples = 40
statistic = "mean"
corners = ["fs_cold"]

[[spec]]
name = "offset1_sigma_fs_cold"
figure = "offset.offset1_mv"
samples = 40
statistic = "sigma"
corners = ["fs_cold"]

[[spec]]
name = "offset_undecided_fs_cold"
figure = "offset.undecided0"
samples = 40
statistic = "mean"
corners = ["fs_cold"]

[[spec]]
name = "offset1_undecided_fs_cold"
figure = "offset.undecided1"
samples = 40
statistic = "mean"
corners = ["fs_cold"]

[[spec]]
name = "offset_mean_sf_hot"
figure = "offset.offset_mv"
samples = 40
statistic = "mean"
corners = ["sf_hot"]

[[spec]]
name = "offset_sigma_sf_hot"
figure = "offset.offset_mv"
samples = 40
statistic = "sigma"
corners = ["sf_hot"]

[[spec]]
name = "offset1_mean_sf_hot"
figure = "offset.offset1_mv"
samples = 40
statistic = "mean"
corners = ["sf_hot"]

[[spec]]
name = "offset1_sigma_sf_hot"
figure = "offset.offset1_mv"
samples = 40
statistic = "sigma"
corners = ["sf_hot"]

[[spec]]
name = "offset_undecided_sf_hot"
figure = "offset.undecided0"
samples = 40
statistic = "mean"
corners = ["sf_hot"]

[[spec]]
name = "offset1_undecided_sf_hot"
figure = "offset.undecided1"
samples = 40
statistic = "mean"
corners = ["sf_hot"]

[[spec]]
name = "balanced_mean_tt"
figure = "balanced.offset_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "balanced_sigma_tt"
figure = "balanced.offset_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "balanced1_mean_tt"
figure = "balanced.offset1_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "balanced1_sigma_tt"
figure = "balanced.offset1_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "balanced_undecided_tt"
figure = "balanced.undecided0"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "balanced1_undecided_tt"
figure = "balanced.undecided1"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "aged_skew_mean"
figure = "aged.skewed_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "aged_skew_sigma"
figure = "aged.skewed_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "aged_balanced_mean"
figure = "aged.balanced_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "aged_balanced_sigma"
figure = "aged.balanced_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "aged_skew1_mean"
figure = "aged.skewed1_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "aged_skew1_sigma"
figure = "aged.skewed1_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "aged_balanced1_mean"
figure = "aged.balanced1_mv"
samples = 40
statistic = "mean"
corners = ["tt"]

[[spec]]
name = "aged_balanced1_sigma"
figure = "aged.balanced1_mv"
samples = 40
statistic = "sigma"
corners = ["tt"]
