use std::path::{Path, PathBuf};

use plotters::element::DashedPathElement;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

use crate::error::{setup, Error, Result};
use crate::liberty::{self, Group, Item};
use crate::table::{self, Table};

// the panels in reading order: rise on the left, fall on the right, delays above transitions
pub const PANELS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

const SIZE: (i32, i32) = (1400, 1000);
// the title over the panels
const HEADING: i32 = 40;
// the legend right of each chart
const LEGEND: i32 = 160;
// curves alone are drawn this wide, so that axes and ticks, which plotters also writes as polylines, are not
// counted as curves; the legend marks each curve with a rectangle
const CURVE_WIDTH: u32 = 2;
// plotters puts every point and every tick label on a whole pixel, so a point drawn right can lie a pixel from its
// value on the scale fitted through the labels. Half a pixel more covers the error of the fit.
pub const TOLERANCE: f64 = 1.5;

// a panel's box on the canvas: left, top, right, bottom
fn panel_box(panel: usize) -> (i32, i32, i32, i32) {
    let (width, height) = (SIZE.0 / 2, (SIZE.1 - HEADING) / 2);
    let (left, top) = ((panel % 2) as i32 * width, HEADING + (panel / 2) as i32 * height);
    (left, top, left + width, top + height)
}

fn y_desc(panel: usize, time: &str) -> String {
    format!("{} ({time})", if panel < 2 { "delay" } else { "transition" })
}

fn x_desc(capacitance: &str) -> String {
    format!("total_output_net_capacitance ({capacitance})")
}

struct Units {
    time: String,
    capacitance: String,
}

// time_unit "1ns" and capacitive_load_unit(1, "pf") as axis labels, "ns" and "pF"
fn units(library: &Group, file: &str) -> Result<Units> {
    let at = library.line;
    let time = match library.item("time_unit") {
        Some(Item::Simple { value, line, .. }) => {
            let split = value.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(value.len());
            let (size, unit) = value.split_at(split);
            match (liberty::number(size).filter(|size| *size > 0.0), ["fs", "ps", "ns", "us", "ms", "s"].contains(&unit)) {
                (Some(1.0), true) => unit.to_string(),
                (Some(_), true) => value.clone(),
                _ => return setup(format!("{file}:{line}: time_unit \"{value}\" is not a size above 0 in s, ms, us, ns, ps or fs")),
            }
        }
        Some(other) => return setup(format!("{file}:{}: time_unit is not a simple attribute", other.line())),
        None => return setup(format!("{file}:{at}: the library has no time_unit")),
    };
    let capacitance = match library.item("capacitive_load_unit") {
        Some(Item::Complex { values, line, .. }) => {
            let unit = match values.as_slice() {
                [size, base] => liberty::number(size).filter(|size| *size > 0.0).zip(match base.as_str() {
                    "ff" => Some("fF"),
                    "pf" => Some("pF"),
                    _ => None,
                }),
                _ => None,
            };
            match unit {
                Some((1.0, unit)) => unit.to_string(),
                Some((size, unit)) => format!("{size}{unit}"),
                None => return setup(format!("{file}:{line}: capacitive_load_unit({}) is not a size above 0 in ff or pf", values.join(", "))),
            }
        }
        Some(other) => return setup(format!("{file}:{}: capacitive_load_unit is not a complex attribute", other.line())),
        None => return setup(format!("{file}:{at}: the library has no capacitive_load_unit")),
    };
    Ok(Units { time, capacitance })
}

// one timing group of an output pin, its tables in the order of PANELS
struct Arc {
    related_pin: String,
    pin: String,
    line: usize,
    about: String,
    tables: Vec<Table>,
}

struct Plots {
    library: String,
    cell: String,
    units: Units,
    arcs: Vec<Arc>,
}

impl Plots {
    fn file(&self, arc: &Arc) -> String {
        format!("{}_{}_{}.svg", self.cell, arc.related_pin, arc.pin)
    }
}

fn read(path: &Path) -> Result<Plots> {
    let file = path.display().to_string();
    let library = liberty::read(path)?;
    let units = units(&library, &file)?;
    let cells: Vec<&Group> = library.groups("cell").collect();
    let [cell] = cells.as_slice() else {
        return setup(format!("{file}: the library holds {} cells, not one", cells.len()));
    };
    let cell_name = cell.names.first().cloned().unwrap_or_default();
    let mut arcs: Vec<Arc> = Vec::new();
    for pin in cell.groups("pin").filter(|pin| pin.simple("direction") == Some("output")) {
        for timing in pin.groups("timing") {
            let line = timing.line;
            let related_pin = match timing.simple("related_pin") {
                Some(name) if !name.trim().is_empty() && !name.trim().contains(char::is_whitespace) => name.trim().to_string(),
                Some(name) => return setup(format!("{file}:{line}: related_pin \"{name}\" is not one pin")),
                None => return setup(format!("{file}:{line}: a timing group of pin {} has no related_pin", pin.names.join(", "))),
            };
            let mut tables = Vec::new();
            for panel in PANELS {
                let found: Vec<&Group> = timing.groups(panel).collect();
                let [group] = found.as_slice() else {
                    return setup(format!("{file}:{line}: the timing group of {related_pin} to {} has {} {panel} tables, not one", pin.names.join(", "), found.len()));
                };
                tables.push(table::read(group, &file)?);
            }
            let about: Vec<String> = ["timing_type", "timing_sense", "when"]
                .iter()
                .filter_map(|name| timing.simple(name).map(|value| format!("{name} {value}")))
                .collect();
            for name in &pin.names {
                if let Some(twin) = arcs.iter().find(|arc| arc.related_pin == related_pin && &arc.pin == name) {
                    return setup(format!(
                        "{file}:{} and {file}:{line}: two timing groups of pin {name} have related_pin {related_pin}, and one plot {}_{related_pin}_{name}.svg cannot hold both",
                        twin.line, cell_name
                    ));
                }
                arcs.push(Arc { related_pin: related_pin.clone(), pin: name.clone(), line, about: about.join(", "), tables: tables.clone() });
            }
        }
    }
    Ok(Plots { library: library.names.first().cloned().unwrap_or_default(), cell: cell_name, units, arcs })
}

// from dark blue through magenta to orange, each dark enough to read on white
fn colour(place: usize, count: usize) -> RGBColor {
    const ANCHORS: [(f64, f64, f64); 5] = [(13.0, 8.0, 135.0), (106.0, 0.0, 168.0), (177.0, 42.0, 144.0), (225.0, 100.0, 98.0), (240.0, 160.0, 30.0)];
    let at = if count < 2 { 0.0 } else { place as f64 / (count - 1) as f64 * (ANCHORS.len() - 1) as f64 };
    let low = (at.floor() as usize).min(ANCHORS.len() - 2);
    let share = at - low as f64;
    let mix = |a: f64, b: f64| (a + share * (b - a)).round() as u8;
    let (a, b) = (ANCHORS[low], ANCHORS[low + 1]);
    RGBColor(mix(a.0, b.0), mix(a.1, b.1), mix(a.2, b.2))
}

// the least and greatest entry of the tables, widened so that curves do not run along the frame
fn span(tables: &[&Table]) -> (f64, f64) {
    let entries = tables.iter().flat_map(|table| table.values.iter().flatten().copied());
    let (least, greatest) = entries.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)));
    let (low, high) = (least.min(0.0), greatest.max(0.0));
    let margin = if high > low { 0.05 * (high - low) } else { 1.0 };
    (if low < 0.0 { low - margin } else { low }, high + margin)
}

fn draw(path: &Path, plots: &Plots, arc: &Arc) -> Result<()> {
    let failed = |error: &dyn std::fmt::Display| Error::Setup(format!("{}: {error}", path.display()));
    let root = SVGBackend::new(path, (SIZE.0 as u32, SIZE.1 as u32)).into_drawing_area();
    root.fill(&WHITE).map_err(|error| failed(&error))?;
    let heading = format!("{}: {} to {}, {}", plots.library, arc.related_pin, arc.pin, arc.about);
    let centred = ("sans-serif", 20).into_font().color(&BLACK).pos(Pos::new(HPos::Center, VPos::Center));
    root.draw(&Text::new(heading, (SIZE.0 / 2, HEADING / 2), centred)).map_err(|error| failed(&error))?;

    // rise and fall share the axis of their kind, and every panel the load axis
    let x_right = arc.tables.iter().flat_map(|table| table.index_2.iter().copied()).fold(0.0, f64::max) * 1.03;
    let delays = span(&[&arc.tables[0], &arc.tables[1]]);
    let transitions = span(&[&arc.tables[2], &arc.tables[3]]);

    for (panel, name) in PANELS.iter().enumerate() {
        let table = &arc.tables[panel];
        let (left, top, right, bottom) = panel_box(panel);
        let area = root.clone().shrink((left, top), (right - left, bottom - top));
        let (chart_area, legend) = area.split_horizontally(right - left - LEGEND);
        let (low, high) = if panel < 2 { delays } else { transitions };
        let mut chart = ChartBuilder::on(&chart_area)
            .caption(*name, ("sans-serif", 20))
            .margin(10)
            .x_label_area_size(45)
            .y_label_area_size(65)
            .build_cartesian_2d(0.0..x_right, low..high)
            .map_err(|error| failed(&error))?;
        chart
            .configure_mesh()
            .x_desc(x_desc(&plots.units.capacitance))
            .y_desc(y_desc(panel, &plots.units.time))
            .axis_desc_style(("sans-serif", 15))
            .label_style(("sans-serif", 13))
            .light_line_style(WHITE)
            .bold_line_style(BLACK.mix(0.1))
            .draw()
            .map_err(|error| failed(&error))?;

        let heading = ("sans-serif", 14).into_font().color(&BLACK);
        let rows = table.index_1.len() as i32;
        let step = ((bottom - top - 100) / rows.max(1)).clamp(8, 18);
        legend.draw(&Text::new("input_net_transition", (4, 40), heading.clone())).map_err(|error| failed(&error))?;
        legend.draw(&Text::new(format!("({})", plots.units.time), (4, 58), heading)).map_err(|error| failed(&error))?;
        for (row, slew) in table.index_1.iter().enumerate() {
            let colour = colour(row, table.index_1.len());
            let points: Vec<(f64, f64)> = table.index_2.iter().copied().zip(table.values[row].iter().copied()).collect();
            chart.draw_series(std::iter::once(PathElement::new(points.clone(), colour.stroke_width(CURVE_WIDTH)))).map_err(|error| failed(&error))?;
            chart.draw_series(points.iter().map(|point| Circle::new(*point, 2, colour.filled()))).map_err(|error| failed(&error))?;

            let y = 80 + row as i32 * step;
            legend.draw(&Rectangle::new([(4, y - 2), (24, y + 2)], colour.filled())).map_err(|error| failed(&error))?;
            let label = ("sans-serif", (step - 3).min(13)).into_font().color(&BLACK).pos(Pos::new(HPos::Left, VPos::Center));
            legend.draw(&Text::new(format!("{slew}"), (30, y), label)).map_err(|error| failed(&error))?;
        }
    }
    root.present().map_err(|error| failed(&error))?;
    Ok(())
}

/// One SVG for each timing group of each output pin of the library's one cell, folder/CELL_RELATEDPIN_PIN.svg,
/// with cell_rise, cell_fall, rise_transition and fall_transition against the load, a curve for each input
/// transition. The library is read whole before any plot is written.
pub fn write(library: &Path, folder: &Path) -> Result<Vec<PathBuf>> {
    let plots = read(library)?;
    std::fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    let mut written = Vec::new();
    for arc in &plots.arcs {
        let path = folder.join(plots.file(arc));
        draw(&path, &plots, arc)?;
        written.push(path);
    }
    Ok(written)
}

// a drawn line and its points
#[derive(Debug)]
struct Polyline {
    width: String,
    stroke: String,
    points: Vec<(i32, i32)>,
}

#[derive(Debug)]
struct Label {
    at: (i32, i32),
    text: String,
}

// the value of name="..." in one tag's text
fn attribute<'a>(tag: &'a str, name: &str) -> Option<&'a str> {
    let start = tag.find(&format!(" {name}=\""))? + name.len() + 3;
    let length = tag[start..].find('"')?;
    Some(&tag[start..start + length])
}

fn unescape(text: &str) -> String {
    text.replace("&lt;", "<").replace("&gt;", ">").replace("&quot;", "\"").replace("&apos;", "'").replace("&amp;", "&")
}

// the polylines and texts of an SVG as plotters writes them, one element a line
fn elements(svg: &str, file: &str) -> Result<(Vec<Polyline>, Vec<Label>)> {
    let garbled = |what: &str| Error::Setup(format!("{file}: a garbled {what}"));
    let mut lines = Vec::new();
    let mut labels = Vec::new();
    for (start, _) in svg.match_indices("<polyline ") {
        let tag = &svg[start..start + svg[start..].find("/>").ok_or_else(|| garbled("polyline"))?];
        let width = attribute(tag, "stroke-width").ok_or_else(|| garbled("polyline"))?.to_string();
        let stroke = attribute(tag, "stroke").unwrap_or_default().to_string();
        let mut points = Vec::new();
        for pair in attribute(tag, "points").ok_or_else(|| garbled("polyline"))?.split_whitespace() {
            let (x, y) = pair.split_once(',').ok_or_else(|| garbled("polyline"))?;
            points.push((x.parse().map_err(|_| garbled("polyline"))?, y.parse().map_err(|_| garbled("polyline"))?));
        }
        lines.push(Polyline { width, stroke, points });
    }
    for (start, _) in svg.match_indices("<text ") {
        let open = start + svg[start..].find('>').ok_or_else(|| garbled("text"))?;
        let close = open + svg[open..].find("</text>").ok_or_else(|| garbled("text"))?;
        let tag = &svg[start..open];
        let coordinate = |name: &str| attribute(tag, name).and_then(|value| value.parse::<i32>().ok()).ok_or_else(|| garbled("text"));
        labels.push(Label { at: (coordinate("x")?, coordinate("y")?), text: unescape(svg[open + 1..close].trim()) });
    }
    Ok((lines, labels))
}

fn inside(point: (i32, i32), panel: usize) -> bool {
    let (left, top, right, bottom) = panel_box(panel);
    point.0 >= left && point.0 < right && point.1 >= top && point.1 < bottom
}

// the curves of one panel, in the order drawn
fn curves(lines: &[Polyline], panel: usize) -> Vec<&Polyline> {
    let width = CURVE_WIDTH.to_string();
    lines.iter().filter(|line| line.width == width && !line.points.is_empty() && line.points.iter().all(|point| inside(*point, panel))).collect()
}

// pixel = offset + slope * value along one axis
#[derive(Debug, Clone, Copy)]
struct Scale {
    offset: f64,
    slope: f64,
}

impl Scale {
    fn pixel(&self, value: f64) -> f64 {
        self.offset + self.slope * value
    }

    fn value(&self, pixel: f64) -> f64 {
        (pixel - self.offset) / self.slope
    }

    // the tolerance in the axis's own unit
    fn slack(&self) -> f64 {
        TOLERANCE / self.slope.abs()
    }
}

// least squares through the tick labels, each (value, pixel)
fn fit(ticks: &[(f64, f64)]) -> Option<Scale> {
    let count = ticks.len() as f64;
    let value = ticks.iter().map(|tick| tick.0).sum::<f64>() / count;
    let pixel = ticks.iter().map(|tick| tick.1).sum::<f64>() / count;
    let spread: f64 = ticks.iter().map(|tick| (tick.0 - value).powi(2)).sum();
    if ticks.len() < 2 || spread == 0.0 {
        return None;
    }
    let slope = ticks.iter().map(|tick| (tick.0 - value) * (tick.1 - pixel)).sum::<f64>() / spread;
    Some(Scale { offset: pixel - slope * value, slope })
}

#[derive(Debug)]
struct Area {
    left: i32,
    top: i32,
    right: i32,
    bottom: i32,
}

impl Area {
    fn holds(&self, x: f64, y: f64, slack: f64) -> bool {
        x >= self.left as f64 - slack && x <= self.right as f64 + slack && y >= self.top as f64 - slack && y <= self.bottom as f64 + slack
    }
}

// the plotting area of a panel, spanned by its axes, the longest straight lines that are not curves
fn plotting_area(lines: &[Polyline], panel: usize) -> Option<Area> {
    let width = CURVE_WIDTH.to_string();
    let straight: Vec<((i32, i32), (i32, i32))> = lines
        .iter()
        .filter(|line| line.width != width && line.points.len() == 2 && line.points.iter().all(|point| inside(*point, panel)))
        .map(|line| (line.points[0], line.points[1]))
        .collect();
    let vertical = straight.iter().filter(|(a, b)| a.0 == b.0).max_by_key(|(a, b)| (a.1 - b.1).abs())?;
    let horizontal = straight.iter().filter(|(a, b)| a.1 == b.1).max_by_key(|(a, b)| (a.0 - b.0).abs())?;
    Some(Area {
        left: horizontal.0.0.min(horizontal.1.0),
        top: vertical.0.1.min(vertical.1.1),
        right: horizontal.0.0.max(horizontal.1.0),
        bottom: vertical.0.1.max(vertical.1.1),
    })
}

// each tick label's (value, pixel)
type Ticks = Vec<(f64, f64)>;

// the numbers left of the plotting area mark the vertical axis, those below it the horizontal one
fn ticks(labels: &[Label], panel: usize, area: &Area) -> (Ticks, Ticks) {
    let mut loads = Vec::new();
    let mut values = Vec::new();
    for label in labels.iter().filter(|label| inside(label.at, panel)) {
        let Some(number) = label.text.parse::<f64>().ok().filter(|number| number.is_finite()) else {
            continue;
        };
        let (x, y) = label.at;
        if x < area.left && (area.top..=area.bottom).contains(&y) {
            values.push((number, y as f64));
        } else if y > area.bottom && (area.left..=area.right).contains(&x) {
            loads.push((number, x as f64));
        }
    }
    (loads, values)
}

// four significant digits
fn short(value: f64) -> String {
    let digits = if value == 0.0 { 1 } else { (3 - value.abs().log10().floor() as i32).max(0) as usize };
    format!("{value:.digits$}")
}

// a panel's plotting area and the scales of its horizontal and vertical axes, read off the tick labels alone
fn scales(file: &str, panel: usize, name: &str, axes: [&str; 2], lines: &[Polyline], labels: &[Label]) -> Result<(Area, Scale, Scale)> {
    let Some(area) = plotting_area(lines, panel) else {
        return setup(format!("{file}: the {name} panel has no axes around a plotting area"));
    };
    let (across, up) = ticks(labels, panel, &area);
    let mut scales = Vec::new();
    for (axis, ticks, rising) in [(axes[0], &across, true), (axes[1], &up, false)] {
        if ticks.len() < 2 {
            let count = ticks.len();
            return setup(format!("{file}: the {name} panel's {axis} axis has {count} tick label{}, and its scale needs two", if count == 1 { "" } else { "s" }));
        }
        let Some(scale) = fit(ticks).filter(|scale| if rising { scale.slope > 0.0 } else { scale.slope < 0.0 }) else {
            return setup(format!("{file}: the tick labels of the {name} panel's {axis} axis do not run the right way"));
        };
        if ticks.iter().any(|tick| (scale.pixel(tick.0) - tick.1).abs() > TOLERANCE) {
            return setup(format!("{file}: the tick labels of the {name} panel's {axis} axis do not lie on one scale"));
        }
        scales.push(scale);
    }
    Ok((area, scales[0], scales[1]))
}

// each curve read back through the scales must retrace its own row
fn check_values(file: &str, panel: usize, table: &Table, found: &[&Polyline], lines: &[Polyline], labels: &[Label]) -> Result<()> {
    let name = PANELS[panel];
    let (area, across, up) = scales(file, panel, name, ["load", "vertical"], lines, labels)?;

    for ((curve, row), slew) in found.iter().zip(&table.values).zip(&table.index_1) {
        for ((point, load), value) in curve.points.iter().zip(&table.index_2).zip(row) {
            let at = format!("the {name} curve of input transition {slew} at load {load}");
            let (x, y) = (point.0 as f64, point.1 as f64);
            if !area.holds(x, y, 0.0) {
                return setup(format!("{file}: {at} is drawn outside the plotting area"));
            }
            if !area.holds(across.pixel(*load), up.pixel(*value), TOLERANCE) {
                return setup(format!("{file}: {at} is {value}, beyond the axis, and its point is clipped to the edge of the plotting area"));
            }
            let (drawn_load, drawn_value) = (across.value(x), up.value(y));
            if (drawn_load - load).abs() > across.slack() {
                return setup(format!("{file}: {at} is drawn at load {}", short(drawn_load)));
            }
            if (drawn_value - value).abs() > up.slack() {
                return setup(format!("{file}: {at} reads {} on the axis, not its table's {value} within {}", short(drawn_value), short(up.slack())));
            }
        }
    }
    Ok(())
}

fn check_one(path: &Path, plots: &Plots, arc: &Arc) -> Result<()> {
    let file = path.display().to_string();
    let svg = std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{file}: no plot of {} to {}: {error}", arc.related_pin, arc.pin)))?;
    let (lines, labels) = elements(&svg, &file)?;
    let mut drawn = 0;
    for (panel, name) in PANELS.iter().enumerate() {
        let table = &arc.tables[panel];
        let found = curves(&lines, panel);
        if found.len() != table.index_1.len() {
            return setup(format!("{file}: the {name} panel draws {} curves, not one for each of the {} input transitions", found.len(), table.index_1.len()));
        }
        if let Some(short) = found.iter().find(|curve| curve.points.len() != table.index_2.len()) {
            return setup(format!("{file}: a curve of the {name} panel has {} points, not one for each of the {} loads", short.points.len(), table.index_2.len()));
        }
        drawn += found.len();
        for text in [name.to_string(), x_desc(&plots.units.capacitance), y_desc(panel, &plots.units.time)] {
            if !labels.iter().any(|label| label.text == text && inside(label.at, panel)) {
                return setup(format!("{file}: the {name} panel has no label \"{text}\""));
            }
        }
        check_values(&file, panel, table, &found, &lines, &labels)?;
    }
    let width = CURVE_WIDTH.to_string();
    let all = lines.iter().filter(|line| line.width == width).count();
    if all != drawn {
        return setup(format!("{file}: {} curves lie outside the panels", all - drawn));
    }
    Ok(())
}

/// The plot check after a build: for each timing group of the library the SVG that write gives exists, draws a
/// curve for each input transition in each of its four panels, and carries the panel titles and the axis units.
/// Each panel's scales are read off its tick labels, and every point of every curve must lie on its own table
/// entry within TOLERANCE pixels and inside the plotting area. Gives the number of plots checked.
pub fn check(library: &Path, folder: &Path) -> Result<usize> {
    let plots = read(library)?;
    for arc in &plots.arcs {
        check_one(&folder.join(plots.file(arc)), &plots, arc)?;
    }
    Ok(plots.arcs.len())
}

/// One search of one victim configuration: its coupled delay against the aggressor offset.
#[derive(Debug, Clone, PartialEq)]
pub struct CouplingCurve {
    /// the victim configuration, e.g. "rise_x0.25_s2_a0.25"
    pub configuration: String,
    /// "setup" or "hold"
    pub search: String,
    /// the victim's output edge
    pub rising: bool,
    /// seconds
    pub uncoupled_delay: f64,
    /// (offset, coupled delay) in seconds, in the order run: the coarse offsets, then the golden-section ones
    pub runs: Vec<(f64, f64)>,
}

// the coupling panels in reading order: rise on the left, fall on the right, setup above hold
const SEARCHES: [(bool, &str); 4] = [(true, "setup"), (false, "setup"), (true, "hold"), (false, "hold")];
const OFFSET_DESC: &str = "offset (ps)";
const COUPLED_DESC: &str = "coupled delay (ps)";
// seconds to the axes' ps
const PICOSECONDS: f64 = 1e12;

fn search_title(panel: usize) -> String {
    let (rising, search) = SEARCHES[panel];
    format!("{} {search}", if rising { "rise" } else { "fall" })
}

// the least and greatest value, widened so that curves do not run along the frame
fn widen(values: impl Iterator<Item = f64>) -> (f64, f64) {
    let (least, greatest) = values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)));
    if least > greatest {
        return (0.0, 1.0);
    }
    let margin = if greatest > least { 0.05 * (greatest - least) } else { 1.0 };
    (least - margin, greatest + margin)
}

fn check_searches(cell: &str, corner: &str, curves: &[CouplingCurve], path: &Path) -> Result<()> {
    let about = format!("{}: the coupling plot of {cell} at {corner}", path.display());
    if curves.is_empty() {
        return setup(format!("{about} has no searches to draw"));
    }
    for (index, curve) in curves.iter().enumerate() {
        let (configuration, search) = (&curve.configuration, &curve.search);
        if search != "setup" && search != "hold" {
            return setup(format!("{about}: search \"{search}\" of {configuration} is neither setup nor hold"));
        }
        if !curve.uncoupled_delay.is_finite() {
            return setup(format!("{about}: the uncoupled delay of {configuration} is {:e} s", curve.uncoupled_delay));
        }
        if let Some((offset, delay)) = curve.runs.iter().find(|(offset, delay)| !offset.is_finite() || !delay.is_finite()) {
            return setup(format!("{about}: the {search} search of {configuration} has a run at offset {offset:e} s with coupled delay {delay:e} s"));
        }
        for other in &curves[..index] {
            if &other.configuration == configuration && &other.search == search {
                return setup(format!("{about}: {configuration} has two {search} searches"));
            }
            if &other.configuration == configuration && other.rising != curve.rising {
                return setup(format!("{about}: the setup and hold searches of {configuration} give its output opposite edges"));
            }
        }
    }
    Ok(())
}

/// build/plots/CORNER/CELL_coupling.svg: the coupled delay against the aggressor offset for every search of the
/// cell, one curve for each configuration with a marker at each run, and its uncoupled delay as a dashed line of
/// the same colour. A search that ended before its first run is named in the legend and not drawn. Every value
/// must be finite and the list must not be empty, and nothing is written otherwise.
pub fn write_coupling(cell: &str, corner: &str, curves: &[CouplingCurve], path: &Path) -> Result<()> {
    check_searches(cell, corner, curves, path)?;
    if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|error| Error::Setup(format!("{}: {error}", folder.display())))?;
    }

    let failed = |error: &dyn std::fmt::Display| Error::Setup(format!("{}: {error}", path.display()));
    let root = SVGBackend::new(path, (SIZE.0 as u32, SIZE.1 as u32)).into_drawing_area();
    root.fill(&WHITE).map_err(|error| failed(&error))?;
    let heading = format!("{cell} at {corner}: coupled delay against aggressor offset");
    let centred = ("sans-serif", 20).into_font().color(&BLACK).pos(Pos::new(HPos::Center, VPos::Center));
    root.draw(&Text::new(heading, (SIZE.0 / 2, HEADING / 2), centred)).map_err(|error| failed(&error))?;

    for (panel, (rising, search)) in SEARCHES.iter().enumerate() {
        // setup and hold of one edge share the delay axis and each configuration's colour
        let edge: Vec<&CouplingCurve> = curves.iter().filter(|curve| curve.rising == *rising).collect();
        let mut configurations: Vec<&str> = Vec::new();
        for curve in &edge {
            if !configurations.contains(&curve.configuration.as_str()) {
                configurations.push(&curve.configuration);
            }
        }
        let drawn = |curve: &&&CouplingCurve| !curve.runs.is_empty();
        let found: Vec<&CouplingCurve> = edge.iter().copied().filter(|curve| curve.search == *search).collect();
        let (x_low, x_high) = widen(found.iter().filter(drawn).flat_map(|curve| curve.runs.iter().map(|run| run.0 * PICOSECONDS)));
        let (y_low, y_high) = widen(
            edge.iter()
                .filter(drawn)
                .flat_map(|curve| curve.runs.iter().map(|run| run.1).chain(std::iter::once(curve.uncoupled_delay)))
                .map(|delay| delay * PICOSECONDS),
        );

        let (left, top, right, bottom) = panel_box(panel);
        let area = root.clone().shrink((left, top), (right - left, bottom - top));
        let (chart_area, legend) = area.split_horizontally(right - left - LEGEND);
        let mut chart = ChartBuilder::on(&chart_area)
            .caption(search_title(panel), ("sans-serif", 20))
            .margin(10)
            .x_label_area_size(45)
            .y_label_area_size(65)
            .build_cartesian_2d(x_low..x_high, y_low..y_high)
            .map_err(|error| failed(&error))?;
        chart
            .configure_mesh()
            .x_desc(OFFSET_DESC)
            .y_desc(COUPLED_DESC)
            .axis_desc_style(("sans-serif", 15))
            .label_style(("sans-serif", 13))
            .light_line_style(WHITE)
            .bold_line_style(BLACK.mix(0.1))
            .draw()
            .map_err(|error| failed(&error))?;

        let step = ((bottom - top - 100) / (found.len() as i32).max(1)).clamp(8, 18);
        legend.draw(&Text::new("configuration", (4, 40), ("sans-serif", 14).into_font().color(&BLACK))).map_err(|error| failed(&error))?;
        for (row, curve) in found.iter().enumerate() {
            let place = configurations.iter().position(|name| *name == curve.configuration).unwrap_or(0);
            let colour = colour(place, configurations.len());
            let y = 60 + row as i32 * step;
            let label = ("sans-serif", (step - 3).min(12)).into_font().color(&BLACK).pos(Pos::new(HPos::Left, VPos::Center));
            if curve.runs.is_empty() {
                legend.draw(&Text::new(format!("{} (no runs)", curve.configuration), (4, y), label)).map_err(|error| failed(&error))?;
                continue;
            }

            // the runs come in the order run, the golden-section ones after the coarse ones
            let mut points: Vec<(f64, f64)> = curve.runs.iter().map(|(offset, delay)| (offset * PICOSECONDS, delay * PICOSECONDS)).collect();
            points.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
            let uncoupled = curve.uncoupled_delay * PICOSECONDS;
            let dashed = DashedPathElement::new(vec![(x_low, uncoupled), (x_high, uncoupled)], 6, 4, colour.mix(0.6).stroke_width(1));
            chart.draw_series(std::iter::once(dashed)).map_err(|error| failed(&error))?;
            chart.draw_series(std::iter::once(PathElement::new(points.clone(), colour.stroke_width(CURVE_WIDTH)))).map_err(|error| failed(&error))?;
            chart.draw_series(points.iter().map(|point| Circle::new(*point, 2, colour.filled()))).map_err(|error| failed(&error))?;

            legend.draw(&Rectangle::new([(4, y - 2), (18, y + 2)], colour.filled())).map_err(|error| failed(&error))?;
            legend.draw(&Text::new(curve.configuration.clone(), (22, y), label)).map_err(|error| failed(&error))?;
        }
    }
    root.present().map_err(|error| failed(&error))?;
    Ok(())
}

/// The read-back of a plot that write_coupling gave from these curves: each panel draws one curve for each of its
/// searches with runs and carries its title and the axis titles. Each panel's scales are read off its tick labels,
/// and every point of every curve, in offset order, must lie on its run in ps within TOLERANCE pixels and inside
/// the plotting area, and each dashed uncoupled delay on its value. Gives the number of curves checked.
pub fn check_coupling(path: &Path, curves: &[CouplingCurve]) -> Result<usize> {
    let file = path.display().to_string();
    let svg = std::fs::read_to_string(path).map_err(|error| Error::Setup(format!("{file}: no coupling plot: {error}")))?;
    let (lines, labels) = elements(&svg, &file)?;
    let mut drawn = 0;
    for (panel, (rising, search)) in SEARCHES.iter().enumerate() {
        let title = search_title(panel);
        for text in [title.as_str(), OFFSET_DESC, COUPLED_DESC] {
            if !labels.iter().any(|label| label.text == text && inside(label.at, panel)) {
                return setup(format!("{file}: the {title} panel has no label \"{text}\""));
            }
        }
        let (area, across, up) = scales(&file, panel, &title, ["offset", "delay"], &lines, &labels)?;

        // write_coupling draws the searches of a panel in the order of the list
        let expected: Vec<&CouplingCurve> = curves.iter().filter(|curve| curve.rising == *rising && curve.search == *search && !curve.runs.is_empty()).collect();
        let found = self::curves(&lines, panel);
        if found.len() != expected.len() {
            return setup(format!("{file}: the {title} panel draws {} curves, not one for each of its {} searches with runs", found.len(), expected.len()));
        }
        drawn += found.len();

        for (line, curve) in found.iter().zip(&expected) {
            let configuration = &curve.configuration;
            if line.points.len() != curve.runs.len() {
                return setup(format!("{file}: the {title} curve of {configuration} has {} points, not one for each of its {} runs", line.points.len(), curve.runs.len()));
            }
            let mut runs: Vec<(f64, f64)> = curve.runs.iter().map(|(offset, delay)| (offset * PICOSECONDS, delay * PICOSECONDS)).collect();
            runs.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
            for (point, (offset, delay)) in line.points.iter().zip(&runs) {
                let at = format!("the {title} curve of {configuration} at offset {} ps", short(*offset));
                let (x, y) = (point.0 as f64, point.1 as f64);
                if !area.holds(x, y, 0.0) {
                    return setup(format!("{file}: {at} is drawn outside the plotting area"));
                }
                if !area.holds(across.pixel(*offset), up.pixel(*delay), TOLERANCE) {
                    return setup(format!("{file}: {at} is {} ps, beyond the axis, and its point is clipped to the edge of the plotting area", short(*delay)));
                }
                let (drawn_offset, drawn_delay) = (across.value(x), up.value(y));
                if (drawn_offset - offset).abs() > across.slack() {
                    return setup(format!("{file}: {at} is drawn at offset {} ps", short(drawn_offset)));
                }
                if (drawn_delay - delay).abs() > up.slack() {
                    return setup(format!("{file}: {at} reads {} ps on the axis, not its run's {} within {}", short(drawn_delay), short(*delay), short(up.slack())));
                }
            }

            // the last dash of the uncoupled delay is the line drawn just before the curve
            let index = lines.iter().position(|other| std::ptr::eq(other, *line)).unwrap_or(0);
            let dash = index.checked_sub(1).map(|before| &lines[before]);
            let Some(dash) = dash.filter(|dash| dash.width == "1" && dash.stroke == line.stroke && dash.points.len() == 2 && dash.points[0].1 == dash.points[1].1 && inside(dash.points[0], panel)) else {
                return setup(format!("{file}: the {title} panel draws no dashed uncoupled delay of {configuration} before its curve"));
            };
            let uncoupled = curve.uncoupled_delay * PICOSECONDS;
            let drawn_uncoupled = up.value(dash.points[0].1 as f64);
            // written so that a NaN fails too
            if !((drawn_uncoupled - uncoupled).abs() <= up.slack()) {
                return setup(format!(
                    "{file}: the uncoupled delay of {configuration} in the {title} panel reads {} ps on the axis, not {} within {}",
                    short(drawn_uncoupled),
                    short(uncoupled),
                    short(up.slack())
                ));
            }
        }
    }
    let width = CURVE_WIDTH.to_string();
    let all = lines.iter().filter(|line| line.width == width).count();
    if all != drawn {
        return setup(format!("{file}: {} curves lie outside the panels", all - drawn));
    }
    Ok(drawn)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/plot").join(name)
    }

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("tilk-plot-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn units_read_as_axis_labels() {
        let library = |time: &str, load: &str| liberty::parse(&format!("library (\"x\") {{\n    time_unit : \"{time}\";\n    capacitive_load_unit({load});\n}}\n"), "u.lib").unwrap();
        let found = units(&library("1ns", "1.0000000000, \"pf\""), "u.lib").unwrap();
        assert_eq!((found.time.as_str(), found.capacitance.as_str()), ("ns", "pF"));
        let found = units(&library("10ps", "1, \"ff\""), "u.lib").unwrap();
        assert_eq!((found.time.as_str(), found.capacitance.as_str()), ("10ps", "fF"));
        for (time, load, message) in [
            ("1 parsec", "1, \"pf\"", "u.lib:2: time_unit \"1 parsec\""),
            ("ns", "1, \"pf\"", "u.lib:2: time_unit \"ns\""),
            ("1ns", "1, \"nf\"", "u.lib:3: capacitive_load_unit(1, nf)"),
            ("1ns", "0, \"pf\"", "u.lib:3: capacitive_load_unit(0, pf)"),
        ] {
            let error = units(&library(time, load), "u.lib").err().unwrap().to_string();
            assert!(error.starts_with(message), "{error}");
        }
    }

    // axes and ticks are polylines too, one pixel wide, and must not count as curves
    #[test]
    fn only_curves_are_counted() {
        let out = folder("count");
        let written = write(&case("small.lib"), &out).unwrap();
        let svg = std::fs::read_to_string(&written[0]).unwrap();
        let (lines, _) = elements(&svg, "small.svg").unwrap();
        let plots = read(&case("small.lib")).unwrap();
        let counted: Vec<usize> = (0..4).map(|panel| curves(&lines, panel).len()).collect();
        let rows: Vec<usize> = plots.arcs[0].tables.iter().map(|table| table.index_1.len()).collect();
        assert_eq!(counted, rows);
        assert!(lines.len() > counted.iter().sum::<usize>() + 8, "{} polylines", lines.len());
        std::fs::remove_dir_all(&out).unwrap();
    }

    // rise and fall share an axis, and the small library's delays are 1 to 2 ns rising and 10 to 20 ns falling,
    // its transitions 0.5 to 0.9 and 5 to 9, while the crossed library's rise lies above fall in one kind of each
    // arc: the curves under each title must span the pixels of that table's own entries, on the scale that the
    // extremes of both panels set
    #[test]
    fn each_panel_draws_its_own_table() {
        let out = folder("own");
        for library in ["small.lib", "crossed.lib"] {
            let plots = read(&case(library)).unwrap();
            for (arc, path) in plots.arcs.iter().zip(write(&case(library), &out).unwrap()) {
                let (lines, labels) = elements(&std::fs::read_to_string(&path).unwrap(), "small.svg").unwrap();
                for pair in [[0, 1], [2, 3]] {
                    // the title of each panel sits in its own box
                    for panel in pair {
                        assert!(labels.iter().any(|label| label.text == PANELS[panel] && inside(label.at, panel)), "{}", PANELS[panel]);
                    }
                    let pixels = |panel: usize| {
                        let ys: Vec<i32> = curves(&lines, panel).iter().flat_map(|curve| curve.points.iter().map(|point| point.1)).collect();
                        (*ys.iter().min().unwrap() as f64, *ys.iter().max().unwrap() as f64)
                    };
                    let values = |panel: usize| span_of(&arc.tables[panel]);
                    let (low, high) = (values(pair[0]).0.min(values(pair[1]).0), values(pair[0]).1.max(values(pair[1]).1));
                    let (top, bottom) = (pixels(pair[0]).0.min(pixels(pair[1]).0), pixels(pair[0]).1.max(pixels(pair[1]).1));
                    let pixel = |value: f64| bottom - (value - low) / (high - low) * (bottom - top);
                    for panel in pair {
                        let ((least, greatest), (upper, lower)) = (values(panel), pixels(panel));
                        assert!((pixel(greatest) - upper).abs() <= 1.5 && (pixel(least) - lower).abs() <= 1.5, "{} {}: {upper}..{lower}", path.display(), PANELS[panel]);
                    }
                }
            }
        }
        std::fs::remove_dir_all(&out).unwrap();
    }

    fn search(configuration: &str, search: &str, runs: &[(f64, f64)]) -> CouplingCurve {
        let rising = configuration.starts_with("rise");
        CouplingCurve { configuration: configuration.into(), search: search.into(), rising, uncoupled_delay: 40e-12, runs: runs.to_vec() }
    }

    // eleven coarse offsets from -50 to 50 ps, then three golden-section ones between them
    fn runs(shift: f64) -> Vec<(f64, f64)> {
        let offsets = (0..11).map(|step| (step as f64 * 10.0 - 50.0) * 1e-12).chain([12.4e-12, 7.6e-12, 9.3e-12]);
        offsets.map(|offset: f64| (offset, (45.0 + shift - (offset * 1e12 - 10.0).abs() / 5.0) * 1e-12)).collect()
    }

    // the fall hold panel has no search and rise_b's hold search missed before its first run, so neither draws a curve
    fn searches() -> Vec<CouplingCurve> {
        vec![
            search("rise_x0.25_s2_a0.25", "setup", &runs(0.0)),
            search("rise_x0.25_s2_a0.25", "hold", &runs(1.0)[..5]),
            search("rise_b", "setup", &runs(2.0)[..11]),
            search("rise_b", "hold", &[]),
            search("fall_a", "setup", &runs(3.0)),
        ]
    }

    #[test]
    fn coupling_draws_one_curve_for_each_search_with_runs() {
        let out = folder("coupling");
        let path = out.join("ss_100C_1v60/cell_coupling.svg");
        write_coupling("cell", "ss_100C_1v60", &searches(), &path).unwrap();
        let (lines, labels) = elements(&std::fs::read_to_string(&path).unwrap(), "cell_coupling.svg").unwrap();
        let points: Vec<Vec<usize>> = (0..4).map(|panel| curves(&lines, panel).iter().map(|curve| curve.points.len()).collect()).collect();
        assert_eq!(points, [vec![14, 11], vec![14], vec![5], vec![]]);
        let width = CURVE_WIDTH.to_string();
        assert_eq!(lines.iter().filter(|line| line.width == width).count(), 4);
        for panel in 0..4 {
            for text in [search_title(panel).as_str(), OFFSET_DESC, COUPLED_DESC] {
                assert!(labels.iter().any(|label| label.text == text && inside(label.at, panel)), "{text} in panel {panel}");
            }
        }
        assert!(labels.iter().any(|label| label.text == "rise_b (no runs)" && inside(label.at, 2)));
        std::fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn coupling_runs_are_drawn_in_offset_order() {
        let out = folder("order");
        let mut drawn = Vec::new();
        for reversed in [false, true] {
            let mut runs = runs(0.0);
            if reversed {
                runs.reverse();
            }
            let path = out.join(format!("{reversed}.svg"));
            write_coupling("cell", "tt", &[search("fall_a", "hold", &runs)], &path).unwrap();
            let (lines, _) = elements(&std::fs::read_to_string(&path).unwrap(), "order.svg").unwrap();
            let found = curves(&lines, 3);
            assert_eq!(found.len(), 1);
            drawn.push(found[0].points.clone());
        }
        assert_eq!(drawn[0], drawn[1]);
        assert!(drawn[0].windows(2).all(|pair| pair[0].0 <= pair[1].0), "{:?}", drawn[0]);
        std::fs::remove_dir_all(&out).unwrap();
    }

    #[test]
    fn coupling_refuses_a_nan_and_an_empty_list() {
        let out = folder("refused");
        let path = out.join("cell_coupling.svg");
        let mut bad_run = search("rise_a", "setup", &runs(0.0));
        bad_run.runs[12].1 = f64::NAN;
        let mut bad_uncoupled = search("rise_a", "setup", &runs(0.0));
        bad_uncoupled.uncoupled_delay = f64::INFINITY;
        for (searches, message) in [
            (vec![], "has no searches"),
            (vec![bad_run], "the setup search of rise_a has a run at offset 7.6e-12 s with coupled delay NaN s"),
            (vec![bad_uncoupled], "the uncoupled delay of rise_a is inf s"),
            (vec![search("rise_a", "setup", &runs(0.0)), search("rise_a", "setup", &[])], "rise_a has two setup searches"),
        ] {
            let Err(Error::Setup(error)) = write_coupling("cell", "tt", &searches, &path) else { panic!("{message}") };
            assert!(error.contains(message), "{error}");
        }
        assert!(!out.exists());
    }

    #[test]
    fn coupling_check_passes_a_clean_plot() {
        let out = folder("clean");
        let path = out.join("cell_coupling.svg");
        write_coupling("cell", "tt", &searches(), &path).unwrap();
        assert_eq!(check_coupling(&path, &searches()).unwrap(), 4);
        std::fs::remove_dir_all(&out).unwrap();
    }

    // the error of reading back, against the true searches, a plot written from altered ones
    fn misdrawn(name: &str, drawn: &[CouplingCurve]) -> String {
        let out = folder(name);
        let path = out.join("cell_coupling.svg");
        write_coupling("cell", "tt", drawn, &path).unwrap();
        let error = check_coupling(&path, &searches()).err().unwrap().to_string();
        std::fs::remove_dir_all(&out).unwrap();
        error
    }

    #[test]
    fn coupling_check_fails_delays_in_nanoseconds() {
        let mut drawn = searches();
        for curve in &mut drawn {
            curve.uncoupled_delay *= 1e-3;
            curve.runs.iter_mut().for_each(|run| run.1 *= 1e-3);
        }
        let error = misdrawn("nanoseconds", &drawn);
        assert!(error.contains("the rise setup curve of rise_x0.25_s2_a0.25 at offset -50.00 ps is 33.00 ps, beyond the axis"), "{error}");
    }

    #[test]
    fn coupling_check_fails_delays_less_uncoupled() {
        let mut drawn = searches();
        for curve in &mut drawn {
            let uncoupled = curve.uncoupled_delay;
            curve.runs.iter_mut().for_each(|run| run.1 -= uncoupled);
        }
        let error = misdrawn("uncoupled", &drawn);
        assert!(error.contains("the rise setup curve of rise_x0.25_s2_a0.25 at offset -50.00 ps reads"), "{error}");
    }

    #[test]
    fn coupling_check_fails_a_moved_uncoupled_delay() {
        let mut drawn = searches();
        drawn[2].uncoupled_delay += 5e-12;
        let error = misdrawn("moved", &drawn);
        assert!(error.contains("the uncoupled delay of rise_b in the rise setup panel reads 44.97 ps on the axis, not 40.00 within"), "{error}");
    }

    #[test]
    fn coupling_check_fails_a_missing_curve() {
        let error = misdrawn("fewer", &searches()[1..]);
        assert!(error.contains("the rise setup panel draws 1 curves, not one for each of its 2 searches with runs"), "{error}");
    }

    #[test]
    fn coupling_check_fails_a_missing_file() {
        let error = check_coupling(&folder("missing").join("cell_coupling.svg"), &searches()).err().unwrap().to_string();
        assert!(error.contains("no coupling plot"), "{error}");
    }

    // the vertical axes' tick labels are the only texts aligned right
    #[test]
    fn coupling_check_needs_tick_labels_and_whole_texts() {
        let out = folder("labels");
        let path = out.join("cell_coupling.svg");
        write_coupling("cell", "tt", &searches(), &path).unwrap();
        let svg = std::fs::read_to_string(&path).unwrap();
        let blank: Vec<String> = svg
            .split("<text ")
            .map(|part| match part.split_once("</text>") {
                Some((text, rest)) if text.contains("text-anchor=\"end\"") => format!("{}></text>{rest}", &text[..text.find('>').unwrap()]),
                _ => part.to_string(),
            })
            .collect();
        for (altered, message) in [(blank.join("<text "), "the rise setup panel's delay axis has 0 tick labels"), (svg.replacen("<text x=\"", "<text x=\"?", 1), "a garbled text")] {
            std::fs::write(&path, altered).unwrap();
            let error = check_coupling(&path, &searches()).err().unwrap().to_string();
            assert!(error.contains(message), "{error}");
        }
        std::fs::remove_dir_all(&out).unwrap();
    }

    fn span_of(table: &Table) -> (f64, f64) {
        table.values.iter().flatten().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(*value), high.max(*value)))
    }
}
