use std::path::Path;

use plotters::prelude::*;

use crate::error::{setup, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    pub counts: Vec<usize>,
    // values at or past the ceiling, drawn as one bar past it
    pub over: usize,
}

// counts of values in bins of the given width from zero up to the ceiling; a value on an edge falls in the upper bin
pub fn bins(values: &[f64], width: f64, ceiling: f64) -> Result<Bins> {
    if !(width > 0.0) || !(ceiling >= width) {
        return setup(format!("bins of {width} up to {ceiling}"));
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite() || **value < 0.0) {
        return setup(format!("a histogram of errors cannot hold {bad}"));
    }
    let below: Vec<f64> = values.iter().copied().filter(|value| *value < ceiling).collect();
    let greatest = below.iter().copied().fold(0.0, f64::max);
    let count = (((greatest / width).floor() as usize) + 1).min((ceiling / width).ceil() as usize);
    let mut counts = vec![0; count];
    for value in &below {
        counts[((value / width).floor() as usize).min(count - 1)] += 1;
    }
    Ok(Bins { counts, over: values.len() - below.len() })
}

// percent errors with the median drawn as a line and the errors past the ceiling as one bar
pub fn write(path: &Path, title: &str, errors_pct: &[f64], median_pct: f64, width_pct: f64, ceiling_pct: f64) -> Result<()> {
    let found = bins(errors_pct, width_pct, ceiling_pct)?;
    let tallest = found.counts.iter().copied().chain([found.over]).max().unwrap_or(0).max(1);
    let end = found.counts.len() as f64 * width_pct;
    let right = if found.over > 0 { ceiling_pct + 2.0 * width_pct } else { end };
    let failed = |error: &dyn std::fmt::Display| crate::error::Error::Setup(format!("{}: {error}", path.display()));

    let root = SVGBackend::new(path, (720, 420)).into_drawing_area();
    root.fill(&WHITE).map_err(|error| failed(&error))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 18))
        .margin(12)
        .x_label_area_size(40)
        .y_label_area_size(50)
        .build_cartesian_2d(0.0..right.max(median_pct + width_pct), 0.0..(tallest as f64 * 1.1))
        .map_err(|error| failed(&error))?;
    chart
        .configure_mesh()
        .x_desc("error against the kit's entry (percent)")
        .y_desc("entries")
        .disable_mesh()
        .draw()
        .map_err(|error| failed(&error))?;

    let bars = found.counts.iter().enumerate().map(|(place, count)| {
        let left = place as f64 * width_pct;
        Rectangle::new([(left, 0.0), (left + width_pct, *count as f64)], BLUE.mix(0.5).filled())
    });
    chart.draw_series(bars).map_err(|error| failed(&error))?;
    if found.over > 0 {
        let left = ceiling_pct + width_pct;
        chart
            .draw_series(std::iter::once(Rectangle::new([(left, 0.0), (left + width_pct, found.over as f64)], BLACK.mix(0.6).filled())))
            .map_err(|error| failed(&error))?
            .label(format!("{} entries at {ceiling_pct} percent or more", found.over))
            .legend(|(x, y)| Rectangle::new([(x, y - 5), (x + 16, y + 5)], BLACK.mix(0.6).filled()));
    }
    let top = tallest as f64 * 1.05;
    chart
        .draw_series(std::iter::once(PathElement::new(vec![(median_pct, 0.0), (median_pct, top)], RED.stroke_width(2))))
        .map_err(|error| failed(&error))?
        .label(format!("median {median_pct:.2} percent"))
        .legend(|(x, y)| PathElement::new([(x, y), (x + 16, y)], RED.stroke_width(2)));
    chart.configure_series_labels().border_style(BLACK).background_style(WHITE).draw().map_err(|error| failed(&error))?;
    root.present().map_err(|error| failed(&error))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unequal_bins_keep_their_counts_in_both_orders() {
        let three_and_one = Bins { counts: vec![3, 0, 1], over: 0 };
        assert_eq!(bins(&[0.5, 0.7, 1.2, 5.0], 2.0, 100.0).unwrap(), three_and_one);
        assert_eq!(bins(&[5.0, 1.2, 0.7, 0.5], 2.0, 100.0).unwrap(), three_and_one);
    }

    #[test]
    fn edges_fall_in_the_upper_bin() {
        assert_eq!(bins(&[2.0, 4.0], 2.0, 100.0).unwrap().counts, vec![0, 1, 1]);
        assert_eq!(bins(&[0.0], 2.0, 100.0).unwrap().counts, vec![1]);
    }

    #[test]
    fn errors_past_the_ceiling_are_one_count() {
        let found = bins(&[1.0, 99.9, 100.0, 1e6], 2.0, 100.0).unwrap();
        assert_eq!((found.counts.len(), found.counts[0], found.counts[49], found.over), (50, 1, 1, 2));
    }

    #[test]
    fn garbled_values_fail() {
        assert!(bins(&[1.0, f64::NAN], 2.0, 100.0).is_err());
        assert!(bins(&[-1.0], 2.0, 100.0).is_err());
        assert!(bins(&[1.0], 0.0, 100.0).is_err());
    }

    #[test]
    fn writes_an_svg_with_the_median_and_the_overflow() {
        let path = std::env::temp_dir().join(format!("tilk-histogram-{}.svg", std::process::id()));
        write(&path, "test", &[1.0, 3.0, 3.5, 9.0, 1e6], 3.5, 2.0, 100.0).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert!(text.starts_with("<svg"));
        assert!(text.contains("median 3.50 percent"));
        assert!(text.contains("1 entries at 100 percent or more"));
        // a bar for each 2 percent bin up to 10 percent and the overflow, beside the background and the legend
        assert!(text.len() < 20_000, "{} bytes", text.len());
    }
}
