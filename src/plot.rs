//! Qcrit plots: spread histograms, the least value of every cell and the strike-time window

use anyhow::{bail, Context, Result};
use plotters::coord::Shift;
use plotters::element::DashedPathElement;
use plotters::prelude::*;
use std::path::Path;

/// Folder of the plots in an output folder, and the run's plot of least values in it
pub const PLOTS: &str = "plots";
pub const LEAST: &str = "least.svg";

const WIDTH: u32 = 640;
const HEIGHT: u32 = 400;
const BAR: RGBColor = RGBColor(70, 110, 160);
const NOMINAL: RGBColor = RED;

/// One histogram: the sample values and the nominal value marked on it.
#[derive(Clone, Debug)]
pub struct Histogram<'a> {
    pub title: &'a str,
    pub unit: &'a str,
    pub values: &'a [f64],
    pub nominal: f64,
}

/// Bin edges and the number of samples in each bin.
///
/// Bin `i` holds the values `v` with `edges[i] <= v < edges[i + 1]`; the
/// last bin also holds its upper edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Bins {
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
}

/// Bin the samples over a range that also covers the nominal value.
pub fn bins(values: &[f64], nominal: f64) -> Result<Bins> {
    // Check the inputs
    if values.is_empty() {
        bail!("no values to bin");
    }
    if let Some((i, v)) = values.iter().enumerate().find(|(_, v)| !v.is_finite()) {
        bail!("sample {} of {} is {v}, not a finite number", i + 1, values.len());
    }
    if !nominal.is_finite() {
        bail!("the nominal value is {nominal}, not a finite number");
    }

    // Span the values and the nominal
    let low = values.iter().fold(nominal, |a, &v| a.min(v));
    let high = values.iter().fold(nominal, |a, &v| a.max(v));
    let (low, high) = if high > low {
        let margin = 0.05 * (high - low);
        (low - margin, high + margin)
    } else {
        let half = if low == 0.0 { 1e-3 } else { 0.01 * low.abs() };
        (low - half, high + half)
    };

    // Reject spans that overflow or vanish at the ends of the f64 range
    if !(high - low).is_finite() || high <= low {
        bail!("cannot form a range from {low} to {high}");
    }

    // Place the edges
    let n = values.len();
    let count = ((n as f64).sqrt().ceil() as usize).clamp(5, 30);
    let mut edges: Vec<f64> = (0..count).map(|i| low + (high - low) * i as f64 / count as f64).collect();
    edges.push(high);

    // Count against the stored edges, so a value on an edge goes where the edges say
    let mut counts = vec![0; count];
    for v in values {
        let i = edges[1..count].partition_point(|e| *e <= *v);
        counts[i] += 1;
    }

    Ok(Bins { edges, counts })
}

/// Write the histogram as SVG to `path`, making the folder when needed.
///
/// The picture is drawn in memory and written under a temporary name in the
/// same folder, then renamed, so a reader never sees half a file.
pub fn write_svg(path: &Path, histogram: &Histogram) -> Result<()> {
    let bins = bins(histogram.values, histogram.nominal)
        .with_context(|| format!("{}: cannot plot \"{}\"", path.display(), histogram.title))?;
    let text = render(histogram, &bins).with_context(|| format!("{}: cannot draw the histogram", path.display()))?;

    write_atomic(path, &text)
}

/// Draw the bars, the nominal line and its legend into an SVG string.
fn render(histogram: &Histogram, bins: &Bins) -> Result<String> {
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (WIDTH, HEIGHT)).into_drawing_area();
        root.fill(&WHITE)?;

        // Leave headroom above the tallest bar for the legend
        let tallest = bins.counts.iter().copied().max().unwrap_or(0);
        let top = tallest + tallest / 4 + 1;
        let low = bins.edges[0];
        let high = bins.edges[bins.edges.len() - 1];

        let mut chart = ChartBuilder::on(&root)
            .margin(12)
            .caption(histogram.title, ("sans-serif", 20))
            .x_label_area_size(50)
            .y_label_area_size(60)
            .build_cartesian_2d(low..high, 0usize..top)?;

        chart
            .configure_mesh()
            .disable_x_mesh()
            .label_style(("sans-serif", 13))
            .axis_desc_style(("sans-serif", 15))
            .x_desc(format!("least Qcrit ({})", histogram.unit))
            .y_desc("samples")
            .draw()?;

        // Draw only the non-empty bins, one rectangle each
        chart.draw_series(bins.counts.iter().enumerate().filter(|(_, &c)| c > 0).map(|(i, &c)| {
            let mut bar = Rectangle::new([(bins.edges[i], 0), (bins.edges[i + 1], c)], BAR.filled());
            bar.set_margin(0, 0, 1, 1);
            bar
        }))?;

        // Mark the nominal value
        let caption = format!("nominal {:.4} {}", histogram.nominal, histogram.unit);
        chart
            .draw_series(std::iter::once(PathElement::new(
                vec![(histogram.nominal, 0), (histogram.nominal, top)],
                NOMINAL.stroke_width(2),
            )))?
            .label(caption)
            .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], NOMINAL.stroke_width(2)));

        draw_legend(&mut chart)?;
        root.present()?;
    }
    Ok(text)
}

/// One value of a dot chart: the row it belongs to, its series and the value.
#[derive(Clone, Debug, PartialEq)]
pub struct Dot {
    pub row: String,
    pub series: String,
    pub value: f64,
}

/// Series colours, one per series in order; more series than colours repeat them hollow.
/// Dots are circles and legend marks are squares, so a reader of the SVG can tell them apart.
const SERIES: [RGBColor; 6] = [
    RGBColor(70, 110, 160),
    RGBColor(200, 80, 40),
    RGBColor(60, 150, 70),
    RGBColor(140, 80, 160),
    RGBColor(190, 150, 30),
    RGBColor(90, 90, 90),
];
const ROW_HEIGHT: u32 = 16;

/// Rows with the least value of each, least first; equal values by name.
pub fn rank_rows(dots: &[Dot]) -> Result<Vec<(String, f64)>> {
    if dots.is_empty() {
        bail!("no values to plot");
    }
    if let Some(d) = dots.iter().find(|d| !d.value.is_finite()) {
        bail!("{} {} is {}, not a finite number", d.row, d.series, d.value);
    }
    let mut least: Vec<(String, f64)> = Vec::new();
    for d in dots {
        match least.iter_mut().find(|(row, _)| *row == d.row) {
            Some((_, v)) => *v = v.min(d.value),
            None => least.push((d.row.clone(), d.value)),
        }
    }
    least.sort_by(|a, b| a.1.total_cmp(&b.1).then_with(|| a.0.cmp(&b.0)));
    Ok(least)
}

/// Write a dot chart, one row per name sorted by its least value, least at the top.
///
/// Each row's label carries its least value, so the order can be read from the text.
pub fn write_dots_svg(path: &Path, title: &str, unit: &str, dots: &[Dot]) -> Result<()> {
    let rows = rank_rows(dots).with_context(|| format!("{}: cannot plot \"{title}\"", path.display()))?;
    let text = render_dots(title, unit, dots, &rows).with_context(|| format!("{}: cannot draw the chart", path.display()))?;
    write_atomic(path, &text)
}

/// Draw the dots, one series each in its own colour, into an SVG string.
fn render_dots(title: &str, unit: &str, dots: &[Dot], rows: &[(String, f64)]) -> Result<String> {
    let n = rows.len();
    let mut series: Vec<&str> = Vec::new();
    for d in dots {
        if !series.contains(&d.series.as_str()) {
            series.push(&d.series);
        }
    }
    let greatest = dots.iter().fold(0.0f64, |a, d| a.max(d.value));
    // Leave the right quarter free for the legend
    let high = if greatest > 0.0 { 1.35 * greatest } else { 1.0 };
    let low = dots.iter().fold(0.0f64, |a, d| a.min(d.value));
    // Row 0 of the chart is at the bottom, so the least row takes the top place
    let place = |row: &str| n - 1 - rows.iter().position(|(r, _)| r == row).expect("every dot's row is ranked");
    let label = |i: usize| rows.get(n - 1 - i).map_or(String::new(), |(r, v)| format!("{r}  {v:.4}"));

    let mut text = String::new();
    {
        let height = 140 + ROW_HEIGHT * n as u32;
        let root = SVGBackend::with_string(&mut text, (WIDTH + 120, height)).into_drawing_area();
        root.fill(&WHITE)?;
        let mut chart = ChartBuilder::on(&root)
            .margin(12)
            .caption(title, ("sans-serif", 20))
            .x_label_area_size(50)
            .y_label_area_size(170)
            .build_cartesian_2d(low..high, (0..n).into_segmented())?;
        chart
            .configure_mesh()
            .disable_y_mesh()
            .x_max_light_lines(1)
            .y_labels(n)
            .y_label_formatter(&|v| match v {
                SegmentValue::CenterOf(i) => label(*i),
                _ => String::new(),
            })
            .label_style(("sans-serif", 12))
            .axis_desc_style(("sans-serif", 15))
            .x_desc(format!("least Qcrit ({unit})"))
            .draw()?;
        for (k, name) in series.iter().enumerate() {
            let colour = SERIES[k % SERIES.len()];
            let filled = k < SERIES.len();
            let style = if filled { colour.filled() } else { colour.stroke_width(1) };
            chart
                .draw_series(
                    dots.iter()
                        .filter(|d| d.series == *name)
                        .map(|d| Circle::new((d.value, SegmentValue::CenterOf(place(&d.row))), 4, style)),
                )?
                .label(name.to_string())
                .legend(move |(x, y)| Rectangle::new([(x + 6, y - 4), (x + 14, y + 4)], style));
        }
        draw_legend(&mut chart)?;
        root.present()?;
    }
    Ok(text)
}

/// One panel of the window plot: a cell's least entry, its Qcrit at each strike offset and its held-state value.
#[derive(Clone, Debug, PartialEq)]
pub struct WindowCurve {
    /// Panel caption, such as `DHLx1 R ss fresh: latch MH held 0`
    pub title: String,
    /// (offset in ps, Qcrit) of every strike time that gave a value, in any order
    pub points: Vec<(f64, f64)>,
    /// Qcrit of the entry in the held state, drawn as a level line
    pub held: f64,
    /// Offset and Qcrit of the least time, marked on the curve
    pub least: (f64, f64),
}

const PANEL_WIDTH: u32 = 420;
const PANEL_HEIGHT: u32 = 260;
const CAPTION_HEIGHT: u32 = 40;
const CURVE: RGBColor = BAR;
const HELD: RGBColor = RED;
const RING: RGBColor = BLACK;

/// Write the window plot: one panel per curve, in a grid of `columns` panels a row.
pub fn write_window_svg(path: &Path, title: &str, unit: &str, columns: usize, curves: &[WindowCurve]) -> Result<()> {
    check_window(columns, curves).with_context(|| format!("{}: cannot plot \"{title}\"", path.display()))?;
    let text = render_window(title, unit, columns.min(curves.len()), curves)
        .with_context(|| format!("{}: cannot draw the window plot", path.display()))?;
    write_atomic(path, &text)
}

/// Refuse an empty plot, an empty panel, a value that is not finite and a least point off its curve.
fn check_window(columns: usize, curves: &[WindowCurve]) -> Result<()> {
    if curves.is_empty() {
        bail!("no curves to plot");
    }
    if columns == 0 {
        bail!("0 panels a row, at least 1 is needed");
    }
    for (k, curve) in curves.iter().enumerate() {
        let panel = format!("panel {} \"{}\"", k + 1, curve.title);
        if curve.points.is_empty() {
            bail!("{panel} has no points");
        }
        let unfinished = curve.points.iter().enumerate().find(|(_, (x, y))| !x.is_finite() || !y.is_finite());
        if let Some((i, (x, y))) = unfinished {
            bail!("{panel}: point {} of {} is ({x}, {y}), not a pair of finite numbers", i + 1, curve.points.len());
        }
        if !curve.held.is_finite() {
            bail!("{panel}: the held value is {}, not a finite number", curve.held);
        }
        let (x, y) = curve.least;
        if !x.is_finite() || !y.is_finite() {
            bail!("{panel}: the least point ({x}, {y}) is not a pair of finite numbers");
        }
        if !curve.points.contains(&curve.least) {
            bail!("{panel}: the least point ({x}, {y}) is not one of its points");
        }
    }
    Ok(())
}

/// Sort a curve's points by offset, then by Qcrit, in the order the line joins them.
fn curve_line(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut line = points.to_vec();
    line.sort_by(|a, b| a.0.total_cmp(&b.0).then_with(|| a.1.total_cmp(&b.1)));
    line
}

/// Widen a span by the fractions `below` and `above` of its width.
///
/// A span of one value gets 1% of it each side, or 1e-3 about zero.
fn padded(low: f64, high: f64, below: f64, above: f64) -> Result<(f64, f64)> {
    let (low, high) = if high > low {
        let width = high - low;
        (low - below * width, high + above * width)
    } else {
        let half = if low == 0.0 { 1e-3 } else { 0.01 * low.abs() };
        (low - half, high + half)
    };
    if !(high - low).is_finite() || high <= low {
        bail!("cannot form a range from {low} to {high}");
    }
    Ok((low, high))
}

/// Draw the caption and one panel per curve, row by row, into an SVG string.
fn render_window(title: &str, unit: &str, columns: usize, curves: &[WindowCurve]) -> Result<String> {
    let rows = curves.len().div_ceil(columns);
    let mut text = String::new();
    {
        let size = (PANEL_WIDTH * columns as u32, CAPTION_HEIGHT + PANEL_HEIGHT * rows as u32);
        let root = SVGBackend::with_string(&mut text, size).into_drawing_area();
        root.fill(&WHITE)?;
        let (top, body) = root.split_vertically(CAPTION_HEIGHT);
        top.titled(title, ("sans-serif", 20))?;

        for (panel, curve) in body.split_evenly((rows, columns)).iter().zip(curves) {
            draw_window_panel(panel, unit, curve)?;
        }
        root.present()?;
    }
    Ok(text)
}

/// Draw one curve with its held-state level and its least point.
fn draw_window_panel(panel: &DrawingArea<SVGBackend, Shift>, unit: &str, curve: &WindowCurve) -> Result<()> {
    let line = curve_line(&curve.points);

    // Span the offsets, and the Qcrit values with the held value
    let (left, right) = padded(line[0].0, line[line.len() - 1].0, 0.03, 0.03)?;
    let low = line.iter().fold(curve.held, |a, p| a.min(p.1));
    let high = line.iter().fold(curve.held, |a, p| a.max(p.1));
    // Leave headroom above the values for the legend
    let (bottom, top) = padded(low, high, 0.08, 0.6)?;

    let mut chart = ChartBuilder::on(panel)
        .margin(8)
        .caption(&curve.title, ("sans-serif", 14))
        .x_label_area_size(40)
        .y_label_area_size(56)
        .build_cartesian_2d(left..right, bottom..top)?;
    chart
        .configure_mesh()
        .x_labels(6)
        .y_labels(5)
        .label_style(("sans-serif", 11))
        .axis_desc_style(("sans-serif", 12))
        .x_desc("strike offset (ps)")
        .y_desc(format!("Qcrit ({unit})"))
        .draw()?;

    // Draw the held-state level across the panel
    chart
        .draw_series(std::iter::once(DashedPathElement::new(
            vec![(left, curve.held), (right, curve.held)],
            6,
            4,
            HELD.stroke_width(2),
        )))?
        .label(format!("held state {:.4} {unit}", curve.held))
        .legend(|(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], HELD.stroke_width(2)));

    // Join the points in offset order and dot each one
    chart.draw_series(std::iter::once(PathElement::new(line.clone(), CURVE.stroke_width(2))))?;
    chart.draw_series(line.iter().map(|&p| Circle::new(p, 3, CURVE.filled())))?;

    // Ring the least time
    let (offset, charge) = curve.least;
    chart
        .draw_series(std::iter::once(Circle::new(curve.least, 7, RING.stroke_width(2))))?
        .label(format!("least {charge:.4} {unit} at {offset} ps"))
        .legend(|(x, y)| Rectangle::new([(x + 6, y - 4), (x + 14, y + 4)], RING.stroke_width(2)));

    draw_legend(&mut chart)?;
    Ok(())
}

/// Draw the series labels in a boxed legend at the upper right.
fn draw_legend<'a, CT: CoordTranslate>(chart: &mut ChartContext<'a, SVGBackend<'a>, CT>) -> Result<()> {
    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .background_style(WHITE.mix(0.8))
        .border_style(BLACK)
        .label_font(("sans-serif", 13))
        .draw()?;
    Ok(())
}

/// Write a file under a temporary name in its folder and rename it into place, making the folder.
fn write_atomic(path: &Path, text: &str) -> Result<()> {
    let name = path.file_name().with_context(|| format!("{}: not a file name", path.display()))?;
    let folder = path.parent().filter(|p| !p.as_os_str().is_empty());
    if let Some(folder) = folder {
        std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make the folder", folder.display()))?;
    }
    let temporary = path.with_file_name(format!(".{}.tmp.{}", name.to_string_lossy(), std::process::id()));
    let written = std::fs::write(&temporary, text)
        .with_context(|| format!("{}: cannot write", temporary.display()))
        .and_then(|()| std::fs::rename(&temporary, path).with_context(|| format!("{}: cannot write", path.display())));
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLES: [f64; 8] = [0.912, 0.874, 0.935, 0.901, 0.868, 0.947, 0.889, 0.920];

    fn histogram<'a>(values: &'a [f64], nominal: f64) -> Histogram<'a> {
        Histogram { title: "DHLx1 tt fresh: least Qcrit over 8 samples, seed 1", unit: "fC", values, nominal }
    }

    /// Bars are the `<rect` elements filled with the bar colour. The background
    /// is filled white and the legend box is white and black, so neither matches.
    fn bar_count(svg: &str) -> usize {
        let fill = format!("fill=\"#{:02X}{:02X}{:02X}\"", BAR.0, BAR.1, BAR.2);
        svg.split("<rect").skip(1).filter(|element| element.split("/>").next().unwrap_or("").contains(&fill)).count()
    }

    fn assert_no_file(dir: &Path) {
        let left: Vec<_> = std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert!(left.is_empty(), "files left behind: {left:?}");
    }

    #[test]
    fn counts_sum_to_the_samples() {
        eprintln!("bins: counts sum to n for n = 1, 8, 25, 1000");
        for n in [1usize, 8, 25, 1000] {
            let values: Vec<f64> = (0..n).map(|i| 0.8 + 0.001 * (i % 97) as f64).collect();
            let b = bins(&values, 0.9).unwrap();
            assert_eq!(b.counts.iter().sum::<usize>(), n, "n = {n}");
            assert_eq!(b.edges.len(), b.counts.len() + 1);
            assert!(b.edges.windows(2).all(|w| w[0] < w[1]), "edges rise");
        }
    }

    #[test]
    fn bin_count_follows_the_square_root() {
        eprintln!("bins: ceil(sqrt(n)) clamped to 5..=30");
        for (n, expected) in [(1usize, 5), (8, 5), (26, 6), (100, 10), (2000, 30)] {
            let values: Vec<f64> = (0..n).map(|i| i as f64).collect();
            assert_eq!(bins(&values, 0.0).unwrap().counts.len(), expected, "n = {n}");
        }
    }

    #[test]
    fn greatest_value_lands_in_the_last_bin() {
        eprintln!("bins: the greatest value, and a repeat of it, land in the last bin");
        let values = [1.0, 1.1, 1.2, 2.0];
        let b = bins(&values, 1.0).unwrap();
        assert_eq!(b.counts, vec![2, 1, 0, 0, 1]);

        let b = bins(&[1.0, 1.1, 1.2, 2.0, 2.0], 1.0).unwrap();
        assert_eq!(b.counts, vec![2, 1, 0, 0, 2]);
    }

    #[test]
    fn nominal_outside_the_samples_lies_inside_the_edges() {
        eprintln!("bins: a nominal below or above every sample lies inside the edges");
        for nominal in [0.5, 1.4] {
            let b = bins(&SAMPLES, nominal).unwrap();
            assert!(b.edges[0] < nominal && nominal < *b.edges.last().unwrap(), "nominal {nominal}");
            assert!(b.edges[0] < 0.868 && 0.947 < *b.edges.last().unwrap());
        }
    }

    #[test]
    fn order_of_the_samples_does_not_matter() {
        eprintln!("bins: ascending and descending samples give the same bins");
        let mut rising = SAMPLES.to_vec();
        rising.sort_by(f64::total_cmp);
        let falling: Vec<f64> = rising.iter().rev().copied().collect();
        assert_eq!(bins(&rising, 0.9).unwrap(), bins(&falling, 0.9).unwrap());
        assert_eq!(bins(&rising, 0.9).unwrap(), bins(&SAMPLES, 0.9).unwrap());
    }

    #[test]
    fn zero_width_gets_a_range_and_one_bin() {
        eprintln!("bins: equal values and nominal give +-1% (or +-1e-3 at zero) and one non-empty bin");
        for (value, half) in [(0.9, 0.009), (-2.0, 0.02), (0.0, 1e-3)] {
            let b = bins(&[value; 4], value).unwrap();
            let (low, high) = (b.edges[0], *b.edges.last().unwrap());
            assert!((low - (value - half)).abs() < 1e-12 && (high - (value + half)).abs() < 1e-12, "value {value}");
            assert_eq!(b.counts.iter().filter(|&&c| c > 0).count(), 1, "value {value}");
            assert_eq!(b.counts.iter().sum::<usize>(), 4);
        }
    }

    #[test]
    fn svg_holds_title_caption_and_bars() {
        eprintln!("write_svg: the file is SVG with the title, the nominal caption and one bar per non-empty bin");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("plots").join("DHLx1_tt_fresh.svg");
        let h = histogram(&SAMPLES, 0.9037);
        write_svg(&path, &h).unwrap();

        let svg = std::fs::read_to_string(&path).unwrap();
        assert!(svg.starts_with("<svg"), "starts with {:?}", &svg[..svg.len().min(40)]);
        assert!(svg.contains(h.title));
        assert!(svg.contains("nominal 0.9037 fC"));
        assert!(svg.contains("least Qcrit (fC)") && svg.contains("samples"));
        let filled = bins(&SAMPLES, 0.9037).unwrap().counts.iter().filter(|&&c| c > 0).count();
        assert_eq!(bar_count(&svg), filled);

        // Check that no temporary file is left
        let names: Vec<_> =
            std::fs::read_dir(path.parent().unwrap()).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names, vec![std::ffi::OsString::from("DHLx1_tt_fresh.svg")]);
    }

    #[test]
    fn zero_width_svg_draws_one_bar() {
        eprintln!("write_svg: equal values and nominal draw one bar");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("flat.svg");
        write_svg(&path, &histogram(&[0.75; 8], 0.75)).unwrap();
        let svg = std::fs::read_to_string(&path).unwrap();
        assert_eq!(bar_count(&svg), 1);
        assert!(svg.contains("nominal 0.7500 fC"));
    }

    #[test]
    fn bad_input_fails_and_writes_nothing() {
        eprintln!("write_svg: no values, a NaN value and an infinite nominal each fail and leave no file");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("bad.svg");
        let nan = [0.9, f64::NAN, 0.8];
        let cases: [(&str, Histogram, &str); 3] = [
            ("no values", histogram(&[], 0.9), "no values"),
            ("NaN value", histogram(&nan, 0.9), "sample 2 of 3 is NaN"),
            ("infinite nominal", histogram(&SAMPLES, f64::INFINITY), "nominal value is inf"),
        ];
        for (case, h, problem) in cases {
            let e = write_svg(&path, &h).expect_err(case);
            let message = format!("{e:#}");
            eprintln!("  {case}: {message}");
            assert!(message.contains(&path.display().to_string()), "{case}: {message}");
            assert!(message.contains(problem), "{case}: {message}");
            assert_no_file(dir.path());
        }
    }

    fn window_curve(title: &str, points: &[(f64, f64)], held: f64, least: (f64, f64)) -> WindowCurve {
        WindowCurve { title: title.into(), points: points.to_vec(), held, least }
    }

    fn two_curves() -> Vec<WindowCurve> {
        vec![
            window_curve(
                "DHLx1 R ss fresh: latch MH held 0",
                &[(20.0, 0.66), (-10.0, 0.49), (0.0, 0.41), (10.0, 0.52), (-20.0, 0.58)],
                0.63,
                (0.0, 0.41),
            ),
            window_curve(
                "SDFLx1 R tt 10y: master held 1",
                &[(-15.0, 0.71), (5.0, 0.55), (25.0, 0.68)],
                0.74,
                (5.0, 0.55),
            ),
        ]
    }

    #[test]
    fn curve_line_joins_the_points_by_offset_in_either_order() {
        eprintln!("curve_line: rising and falling offsets both come out rising");
        let want = vec![(-10.0, 0.49), (0.0, 0.41), (5.0, 0.44), (20.0, 0.66)];
        let falling: Vec<(f64, f64)> = want.iter().rev().copied().collect();
        assert_eq!(curve_line(&want), want);
        assert_eq!(curve_line(&falling), want);
        let shuffled = [(5.0, 0.44), (-10.0, 0.49), (20.0, 0.66), (0.0, 0.41)];
        assert_eq!(curve_line(&shuffled), want);
    }

    #[test]
    fn window_svg_holds_the_title_and_every_caption() {
        eprintln!("write_window_svg: two panels a row hold the title, both captions, the axes and a dot per point");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("plots").join("window.svg");
        let curves = two_curves();
        write_window_svg(&path, "Strike-time window, least entries", "fC", 2, &curves).unwrap();

        let svg = std::fs::read_to_string(&path).unwrap();
        assert!(svg.starts_with("<svg"), "starts with {:?}", &svg[..svg.len().min(40)]);
        assert!(svg.contains("Strike-time window, least entries"));
        for curve in &curves {
            assert!(svg.contains(&curve.title), "caption {:?}", curve.title);
        }
        assert!(svg.contains("strike offset (ps)") && svg.contains("Qcrit (fC)"));
        assert!(svg.contains("held state 0.6300 fC") && svg.contains("held state 0.7400 fC"));
        assert!(svg.contains("least 0.4100 fC at 0 ps") && svg.contains("least 0.5500 fC at 5 ps"));

        // Count a dot per point and a ring per panel
        let points: usize = curves.iter().map(|c| c.points.len()).sum();
        assert_eq!(svg.matches("<circle").count(), points + curves.len());
        assert!(svg.contains("width=\"840\" height=\"300\""), "{}", &svg[..svg.len().min(120)]);

        let names: Vec<_> =
            std::fs::read_dir(path.parent().unwrap()).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names, vec![std::ffi::OsString::from("window.svg")]);
    }

    #[test]
    fn window_columns_are_clamped_to_the_curves() {
        eprintln!("write_window_svg: 5 columns for 2 curves give one row of 2, 1 column gives 2 rows");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("window.svg");
        for (columns, size) in [(5, "width=\"840\" height=\"300\""), (1, "width=\"420\" height=\"560\"")] {
            write_window_svg(&path, "window", "fC", columns, &two_curves()).unwrap();
            let svg = std::fs::read_to_string(&path).unwrap();
            assert!(svg.contains(size), "{columns} columns: {}", &svg[..svg.len().min(120)]);
        }
    }

    #[test]
    fn bad_window_input_fails_with_its_reason_and_writes_nothing() {
        eprintln!("write_window_svg: each bad input fails, names the file and leaves nothing");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("window.svg");
        let with = |change: &dyn Fn(&mut WindowCurve)| {
            let mut curves = two_curves();
            change(&mut curves[1]);
            curves
        };
        let cases: Vec<(&str, usize, Vec<WindowCurve>, &str)> = vec![
            ("no curves", 2, vec![], "no curves to plot"),
            ("no columns", 0, two_curves(), "0 panels a row"),
            ("no points", 2, with(&|c| c.points.clear()), "panel 2 \"SDFLx1 R tt 10y: master held 1\" has no points"),
            ("NaN offset", 2, with(&|c| c.points[2].0 = f64::NAN), "point 3 of 3 is (NaN, 0.68), not a pair of finite"),
            ("infinite Qcrit", 2, with(&|c| c.points[0].1 = f64::INFINITY), "point 1 of 3 is (-15, inf)"),
            ("NaN held value", 2, with(&|c| c.held = f64::NAN), "the held value is NaN, not a finite number"),
            ("infinite least", 2, with(&|c| c.least = (5.0, f64::NEG_INFINITY)), "least point (5, -inf) is not a pair"),
            ("least off the curve", 2, with(&|c| c.least = (5.0, 0.5500001)), "0.5500001) is not one of its points"),
        ];
        for (case, columns, curves, problem) in cases {
            let e = write_window_svg(&path, "window", "fC", columns, &curves).expect_err(case);
            let message = format!("{e:#}");
            eprintln!("  {case}: {message}");
            assert!(message.contains(&path.display().to_string()), "{case}: {message}");
            assert!(message.contains(problem), "{case}: {message}");
            assert_no_file(dir.path());
        }
    }
}

#[cfg(test)]
pub(crate) mod dot_tests {
    use super::*;

    fn dot(row: &str, series: &str, value: f64) -> Dot {
        Dot { row: row.into(), series: series.into(), value }
    }

    /// Row labels of a written chart, top to bottom, each with its least value.
    ///
    /// A row label is a `<text>` element whose text is a name, two spaces and a number;
    /// the order on the page is the order of their `y` attributes.
    pub(crate) fn labels_top_down(svg: &str) -> Vec<(String, f64)> {
        let mut found: Vec<(f64, String, f64)> = Vec::new();
        for element in svg.split("<text").skip(1) {
            let Some((attributes, rest)) = element.split_once('>') else { continue };
            let Some((body, _)) = rest.split_once("</text>") else { continue };
            let Some((name, value)) = body.trim().rsplit_once("  ") else { continue };
            let Ok(value) = value.parse::<f64>() else { continue };
            let y = attributes.split("y=\"").nth(1).and_then(|a| a.split('"').next()).and_then(|a| a.parse::<f64>().ok());
            found.push((y.expect("a label has a y attribute"), name.to_string(), value));
        }
        found.sort_by(|a, b| a.0.total_cmp(&b.0));
        found.into_iter().map(|(_, n, v)| (n, v)).collect()
    }

    #[test]
    fn rows_rank_by_their_least_value_in_either_order() {
        eprintln!("rank_rows: the least of each row, least first, whichever order the dots come in");
        let dots = [dot("A", "tt", 0.9), dot("A", "ss", 0.5), dot("B", "tt", 0.6), dot("B", "ss", 0.7)];
        let want = vec![("A".to_string(), 0.5), ("B".to_string(), 0.6)];
        assert_eq!(rank_rows(&dots).unwrap(), want);
        let reversed: Vec<Dot> = dots.iter().rev().cloned().collect();
        assert_eq!(rank_rows(&reversed).unwrap(), want);
        eprintln!("rank_rows: equal least values go by name");
        assert_eq!(rank_rows(&[dot("B", "tt", 0.5), dot("A", "tt", 0.5)]).unwrap()[0].0, "A");
    }

    #[test]
    fn no_value_or_a_nan_fails_and_writes_nothing() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("least.svg");
        for (case, dots, problem) in [
            ("no values", vec![], "no values"),
            ("NaN", vec![dot("A", "tt fresh", 0.5), dot("B", "tt fresh", f64::NAN)], "B tt fresh is NaN"),
        ] {
            let message = format!("{:#}", write_dots_svg(&path, "t", "fC", &dots).expect_err(case));
            eprintln!("write_dots_svg: {case}: {message}");
            assert!(message.contains(problem) && message.contains("least.svg"), "{message}");
            assert!(std::fs::read_dir(dir.path()).unwrap().next().is_none(), "{case}: a file was left");
        }
    }

    #[test]
    fn the_chart_holds_each_row_in_order_with_its_dots_and_unit() {
        eprintln!("write_dots_svg: labels top down by least value, a circle per dot and two per legend entry");
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("plots").join("least.svg");
        let dots = [
            dot("SDFLx1 R", "tt fresh", 0.61),
            dot("SDFLx1 R", "tt 10y", 0.55),
            dot("DHLx1 R", "tt fresh", 0.70),
            dot("DHLx1 R", "tt 10y", 0.41),
            dot("ICGx3 R", "tt fresh", 0.45),
        ];
        write_dots_svg(&path, "Least Qcrit", "fC", &dots).unwrap();
        let svg = std::fs::read_to_string(&path).unwrap();
        let labels = labels_top_down(&svg);
        let names: Vec<&str> = labels.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["DHLx1 R", "ICGx3 R", "SDFLx1 R"]);
        assert_eq!(labels[0].1, 0.41);
        assert!(svg.contains("least Qcrit (fC)"));
        // One circle per dot; the legend marks its series with squares
        assert_eq!(svg.matches("<circle").count(), dots.len());

        // Read the top row's dots back through the axis ticks: DHLx1 at 0.41 and 0.70
        let attribute = |element: &str, name: &str| -> Option<f64> {
            element.split(&format!(" {name}=\"")).nth(1)?.split('"').next()?.parse().ok()
        };
        let ticks: Vec<(f64, f64)> = svg
            .split("<text")
            .skip(1)
            .filter_map(|e| {
                let body = e.split_once('>')?.1.split_once("</text>")?.0.trim();
                let value: f64 = body.parse().ok()?;
                e.contains("text-anchor=\"middle\"").then_some((attribute(e, "x")?, value))
            })
            .collect();
        assert!(ticks.len() >= 2, "axis ticks: {ticks:?}");
        let ((x0, v0), (x1, v1)) = (ticks[0], ticks[ticks.len() - 1]);
        let circles: Vec<(f64, f64)> =
            svg.split("<circle").skip(1).filter_map(|e| Some((attribute(e, "cx")?, attribute(e, "cy")?))).collect();
        let top = circles.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
        let mut read: Vec<f64> =
            circles.iter().filter(|c| c.1 == top).map(|c| v0 + (c.0 - x0) * (v1 - v0) / (x1 - x0)).collect();
        read.sort_by(f64::total_cmp);
        assert_eq!(read.len(), 2, "{circles:?}");
        assert!((read[0] - 0.41).abs() < 0.01 && (read[1] - 0.70).abs() < 0.01, "{read:?}");
    }
}

