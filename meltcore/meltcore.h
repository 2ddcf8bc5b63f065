#ifndef MELTCORE_H
#define MELTCORE_H

#include <Eigen/Dense>

#include <complex>
#include <cstdio>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace meltcore {

using Complex = std::complex<double>;
using Matrix = Eigen::MatrixXcd;
using Vector = Eigen::VectorXcd;
using Real = Eigen::MatrixXd;
using RealVector = Eigen::VectorXd;

const double pi = 3.14159265358979323846;

struct Failure {
    std::string message;
};

[[noreturn]] inline void fail(const std::string &message)
{
    throw Failure{message};
}

inline std::string number(double value)
{
    char text[40];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

extern const char *const package_version;
extern const char *const sources_digest;

// chain form and branch-tracked logarithm

Eigen::PartialPivLU<Matrix> factor(const Matrix &block, const std::string &what);
Matrix chain(const Matrix &y);
Matrix admittance(const Matrix &h);

struct Point {
    Vector logs;
    Matrix basis;
    Matrix u;
    std::vector<int> cluster;
};

struct Sweep {
    std::vector<double> frequencies;
    std::vector<Point> points;
    std::vector<std::vector<std::vector<int>>> clusters;
};

double wrapped(double phase);
void first_point(Sweep &sweep, const Matrix &h);
void next_point(Sweep &sweep, std::size_t index, const Matrix &h);

// vector fitting

struct Fit {
    std::vector<Complex> poles;
    std::vector<Matrix> residues;
    Real constant;
    Real proportional;
    std::vector<double> errors;
    int iterations = 0;
    bool converged = true;
};

Matrix rational(const std::vector<Complex> &poles, const std::vector<Matrix> &residues,
                const Matrix &constant, const Matrix &proportional, Complex s);
Fit vector_fit(const std::vector<double> &frequencies, const std::vector<Matrix> &values,
               const std::vector<double> &references, int order, int relocations);

// passivity and realisation

struct Model {
    std::vector<Complex> poles;
    std::vector<Matrix> residues;
    Matrix constant;
    Matrix proportional;
    Matrix delay;
};

// e^(x U_D) for any x, from one eigen decomposition of U_D balanced as in
// decompose; an eigenvector matrix singular to working precision is refused
struct Exponential {
    Eigen::Index size;
    bool zero;
    Vector values;
    Matrix vectors;
    Matrix inverse;

    explicit Exponential(const Matrix &u);
    Matrix at(Complex x) const;
};

Matrix cascade_y(const Model &model, const Exponential &delay, int sections, double frequency);
double margin_at(const Model &model, const Exponential &delay, int sections, double frequency);

struct Modes {
    RealVector delays;
    RealVector impedances;
    Real voltage;
    Real current;
};

Modes modes(const Real &inductance, const Real &capacitance);

struct Clipped {
    Real matrix;
    double least;
    double largest;
};

Clipped semidefinite(const Real &matrix);

// the coupled line and the surrogate transient

Matrix line_response(const Real &resistance, const Real &capacitance, const RealVector &loads, double length,
                     const std::vector<double> &positions, double frequency);

// a current-source driver: pins follow their waves and nodes are states, the
// first node being the output.  Each stage adds the currents of its tables,
// multilinear over its axes and held linear past the grid, into the nodes it
// feeds.  A voltage index counts the pins, then the nodes.
struct Stage {
    std::vector<int> axes;
    std::vector<std::vector<double>> grids;
    std::vector<int> fed;
    std::vector<std::vector<double>> tables;
};

// a capacitance between two voltage indices, -1 for ground
struct Branch {
    int first = 0;
    int second = -1;
    double capacitance = 0.0;
    bool one_sided = false;
};

// a capacitance table gives, over its stage's axes, the current that leaves
// a node for each volt a second of the voltage through which it acts.  The
// tables of a stage form a stage of their own in tabled, whose fed entry of
// each table is its slot, the node times the count of voltages plus the
// voltage
struct DriverModel {
    std::vector<std::string> pins;
    std::vector<std::string> nodes;
    std::vector<Stage> stages;
    std::vector<Stage> tabled;
    std::vector<Branch> branches;
};

const int most_axes = 6;

// the limit of bisection sweeps at the operating point, which meltcore::sweeps
// holds and a test may lower
const int sweeps_by_default = 200;

struct Driver {
    std::shared_ptr<const DriverModel> model;
    std::string name;
    bool held = false;
    double initial = 0.0;
    std::vector<std::vector<double>> waves;
};

// the stage currents summed into each node, and with slopes given their
// derivatives over every voltage, one row a node.  Given cells (most_axes
// entries a stage, zero at first), each axis tries the cell that it found
// last before it searches its grid
void driver_currents(const DriverModel &model, const double *voltages, double *currents, double *slopes,
                     std::size_t *cells = nullptr);

// the current that the capacitance tables draw out of each node at the given
// rates of every voltage, and in couplings the capacitance of each node
// through each voltage, one row a node
void tabled_currents(const DriverModel &model, const double *voltages, const double *rates, double *currents,
                     double *couplings, std::size_t *cells = nullptr);

// peak, RMS and the charge carried each way of a current that is linear
// between its time points, over [from, to]
struct Waveform {
    double peak = 0.0;
    double rms = 0.0;
    double forward = 0.0;
    double backward = 0.0;
};

Waveform waveform_figures(const std::vector<double> &times, const std::vector<double> &current, double from, double to);

struct Network {
    std::vector<Complex> poles;
    std::vector<Matrix> residues;
    Real constant;
    Real proportional;
};

struct Figures {
    std::vector<Waveform> rows;
    std::vector<double> middle;
    std::vector<double> end;
    std::vector<double> far;
    std::vector<double> near;
    double low = 0.0, high = 0.0;
    int newton_most = 0;
    std::vector<RealVector> voltages;
};

// sweeps bounds the bisection sweeps of the operating point; a step whose
// restart entry is set takes backward Euler, as the first step does, so
// that no step of BDF2 reaches back across a corner of an input wave
Figures surrogate(const Network &network, const Network &observer, const std::vector<Driver> &drivers,
                  const std::vector<double> &times, double from, double to, bool keep, int sweeps,
                  const std::vector<bool> &restart = {});

}

#endif
