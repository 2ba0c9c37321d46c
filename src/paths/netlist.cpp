// ============================================================================
//  netlist.cpp  Structural Verilog reader and logic evaluation
// ============================================================================
#include "paths/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace uftex::paths {

// ----------------------------------------------------------------------------
//  Tokens
// ----------------------------------------------------------------------------
namespace {

struct Token {
  enum Kind { Name, Number, Constant, Symbol, End };
  Kind        kind = End;
  std::string text;
  int         line = 0;
};

std::string describe(const Token& token) {
  return token.kind == Token::End ? "end of file" : "'" + token.text + "'";
}

bool is_name_start(int c) { return std::isalpha(c) || c == '_'; }
bool is_name_part(int c) { return std::isalnum(c) || c == '_' || c == '$'; }

class Lexer {
 public:
  Lexer(std::string text, std::string path) : text_(std::move(text)), path_(std::move(path)) {}

  Token next();
  Token peek() {
    const std::size_t at = at_;
    const int         line = line_;
    Token             token = next();
    at_   = at;
    line_ = line;
    return token;
  }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw PathError(path_ + ":" + std::to_string(line) + ": " + message);
  }
  const std::string& path() const { return path_; }

 private:
  int  current() const { return at_ < text_.size() ? static_cast<unsigned char>(text_[at_]) : -1; }
  int  ahead() const { return at_ + 1 < text_.size() ? static_cast<unsigned char>(text_[at_ + 1]) : -1; }
  void advance() {
    if (text_[at_] == '\n') ++line_;
    ++at_;
  }

  std::string text_;
  std::string path_;
  std::size_t at_   = 0;
  int         line_ = 1;
};

Token Lexer::next() {
  // Blanks and comments
  for (;;) {
    const int c = current();
    if (c < 0) return {Token::End, "", line_};
    if (std::isspace(c)) {
      advance();
    } else if (c == '/' && ahead() == '/') {
      while (current() >= 0 && current() != '\n') advance();
    } else if (c == '/' && ahead() == '*') {
      const int start = line_;
      advance();
      advance();
      while (current() >= 0 && !(current() == '*' && ahead() == '/')) advance();
      if (current() < 0) fail(start, "comment is never closed");
      advance();
      advance();
    } else {
      break;
    }
  }

  Token token;
  token.line = line_;
  const int c = current();

  // Escaped identifier, which ends at the first blank
  if (c == '\\') {
    advance();
    while (current() >= 0 && !std::isspace(current())) {
      token.text += static_cast<char>(current());
      advance();
    }
    if (token.text.empty()) fail(token.line, "empty escaped name");
    token.kind = Token::Name;
    return token;
  }

  if (is_name_start(c)) {
    while (is_name_part(current())) {
      token.text += static_cast<char>(current());
      advance();
    }
    token.kind = Token::Name;
    return token;
  }

  // Plain number, or a sized binary constant such as 1'b0
  if (std::isdigit(c)) {
    while (std::isdigit(current())) {
      token.text += static_cast<char>(current());
      advance();
    }
    token.kind = Token::Number;
    if (current() != '\'') return token;
    token.text += '\'';
    advance();
    while (std::isalnum(current()) || current() == '_') {
      token.text += static_cast<char>(current());
      advance();
    }
    token.kind = Token::Constant;
    return token;
  }

  static const std::string symbols = "()[]{},;.=:";
  if (symbols.find(static_cast<char>(c)) != std::string::npos) {
    token.kind = Token::Symbol;
    token.text = std::string(1, static_cast<char>(c));
    advance();
    return token;
  }
  fail(token.line, std::string("unexpected character '") + static_cast<char>(c) + "'");
}

// ----------------------------------------------------------------------------
//  Nets joined by assign statements
// ----------------------------------------------------------------------------
bool is_constant(const std::string& bit) { return bit == "1'b0" || bit == "1'b1"; }

class Joins {
 public:
  std::string find(const std::string& bit) {
    auto found = parent_.find(bit);
    if (found == parent_.end()) {
      parent_[bit] = bit;
      return bit;
    }
    if (found->second == bit) return bit;
    const std::string root = find(found->second);
    parent_[bit] = root;
    return root;
  }

  // A constant stands for its net, then a port bit, then the smallest name
  bool join(const std::string& a, const std::string& b, const std::set<std::string>& ports) {
    const std::string x = find(a), y = find(b);
    if (x == y) return true;
    if (is_constant(x) && is_constant(y)) return false;
    const auto rank = [&](const std::string& bit) { return is_constant(bit) ? 0 : ports.count(bit) ? 1 : 2; };
    const bool x_first = rank(x) != rank(y) ? rank(x) < rank(y) : x < y;
    parent_[x_first ? y : x] = x_first ? x : y;
    return true;
  }

  const std::map<std::string, std::string>& all() const { return parent_; }

 private:
  std::map<std::string, std::string> parent_;
};

// ----------------------------------------------------------------------------
//  Parser
// ----------------------------------------------------------------------------
struct Range {
  int  msb = 0, lsb = 0;
  bool vector = false;
};

class Reader {
 public:
  explicit Reader(Lexer& lexer) : lexer_(lexer) {}
  Netlist read();

 private:
  Token expect(Token::Kind kind, const std::string& text, const std::string& context);
  int   number(const std::string& context);
  void  declaration(const std::string& keyword);
  void  assignment(int line);
  void  instance(const Token& cell);
  std::vector<std::string> reference(const std::string& context);
  std::vector<std::string> bits_of(const std::string& name, int line, bool lsb_first) const;

  Lexer&                       lexer_;
  Netlist                      netlist_;
  std::map<std::string, Range> declared_;
  std::set<std::string>        ports_;
  std::vector<std::pair<std::vector<std::string>, std::vector<std::string>>> assigns_;
  std::vector<int>             assign_lines_;
};

Token Reader::expect(Token::Kind kind, const std::string& text, const std::string& context) {
  const Token token = lexer_.next();
  if (token.kind != kind || (!text.empty() && token.text != text))
    lexer_.fail(token.line, "expected " + (text.empty() ? std::string("a name") : "'" + text + "'") + " " +
                                context + ", found " + describe(token));
  return token;
}

int Reader::number(const std::string& context) {
  const Token token = lexer_.next();
  if (token.kind != Token::Number || token.text.size() > 9)
    lexer_.fail(token.line, "expected a bit index " + context + ", found " + describe(token));
  return std::stoi(token.text);
}

std::vector<std::string> Reader::bits_of(const std::string& name, int line, bool lsb_first) const {
  auto found = declared_.find(name);
  if (found == declared_.end()) lexer_.fail(line, "net " + name + " is not declared");
  const Range& range = found->second;
  if (!range.vector) return {name};
  std::vector<std::string> bits;
  const int step = range.msb >= range.lsb ? -1 : 1;
  for (int i = range.msb;; i += step) {
    bits.push_back(name + "[" + std::to_string(i) + "]");
    if (i == range.lsb) break;
  }
  if (lsb_first) std::reverse(bits.begin(), bits.end());
  return bits;
}

// input, output or wire with an optional range, then names
void Reader::declaration(const std::string& keyword) {
  Range range;
  Token token = lexer_.next();
  if ((keyword == "input" || keyword == "output") && token.kind == Token::Name && token.text == "wire")
    token = lexer_.next();
  if (token.kind == Token::Symbol && token.text == "[") {
    range.vector = true;
    range.msb    = number("in a range");
    expect(Token::Symbol, ":", "in a range");
    range.lsb = number("in a range");
    expect(Token::Symbol, "]", "after a range");
    token = lexer_.next();
  }
  for (;;) {
    if (token.kind != Token::Name) lexer_.fail(token.line, "expected a net name after " + keyword + ", found " + describe(token));
    auto found = declared_.find(token.text);
    if (found != declared_.end() &&
        (found->second.vector != range.vector || found->second.msb != range.msb || found->second.lsb != range.lsb))
      lexer_.fail(token.line, "net " + token.text + " is declared again with another width");
    declared_[token.text] = range;
    if (keyword != "wire") {
      if (!ports_.insert(token.text).second) lexer_.fail(token.line, "port " + token.text + " is declared twice");
      for (const std::string& bit : bits_of(token.text, token.line, true))
        (keyword == "input" ? netlist_.inputs : netlist_.outputs).push_back(bit);
    }
    const Token separator = lexer_.next();
    if (separator.kind == Token::Symbol && separator.text == ";") return;
    if (separator.kind != Token::Symbol || separator.text != ",")
      lexer_.fail(separator.line, "expected ',' or ';' in " + keyword + ", found " + describe(separator));
    token = lexer_.next();
  }
}

// Bits of one operand, most significant first
std::vector<std::string> Reader::reference(const std::string& context) {
  const Token token = lexer_.next();
  if (token.kind == Token::Constant) {
    const std::size_t mark = token.text.find('\'');
    const std::string width = token.text.substr(0, mark);
    const std::string digits = token.text.substr(mark + 1);
    if (digits.size() < 2 || (digits[0] != 'b' && digits[0] != 'B') || width.size() > 4 ||
        std::stoul(width) != digits.size() - 1 ||
        digits.find_first_not_of("01", 1) != std::string::npos)
      lexer_.fail(token.line, "constant " + token.text + " is not a sized binary constant of 0 and 1");
    std::vector<std::string> bits;
    for (std::size_t i = 1; i < digits.size(); ++i) bits.push_back(digits[i] == '1' ? "1'b1" : "1'b0");
    return bits;
  }
  if (token.kind == Token::Symbol && token.text == "{") {
    std::vector<std::string> bits;
    for (;;) {
      const std::vector<std::string> part = reference(context);
      bits.insert(bits.end(), part.begin(), part.end());
      const Token separator = lexer_.next();
      if (separator.kind == Token::Symbol && separator.text == "}") return bits;
      if (separator.kind != Token::Symbol || separator.text != ",")
        lexer_.fail(separator.line, "expected ',' or '}' in a concatenation, found " + describe(separator));
    }
  }
  if (token.kind != Token::Name) lexer_.fail(token.line, "expected a net " + context + ", found " + describe(token));

  const Token after = lexer_.peek();
  if (after.kind != Token::Symbol || after.text != "[") return bits_of(token.text, token.line, false);
  lexer_.next();
  const auto found = declared_.find(token.text);
  if (found == declared_.end()) lexer_.fail(token.line, "net " + token.text + " is not declared");
  if (!found->second.vector) lexer_.fail(token.line, "net " + token.text + " is not a vector");
  const int first = number("of " + token.text);
  int       last  = first;
  const Token close = lexer_.next();
  if (close.kind == Token::Symbol && close.text == ":") {
    last = number("of " + token.text);
    expect(Token::Symbol, "]", "after a part select");
  } else if (close.kind != Token::Symbol || close.text != "]") {
    lexer_.fail(close.line, "expected ']' after a bit select, found " + describe(close));
  }
  const Range& range = found->second;
  const int    low = std::min(range.msb, range.lsb), high = std::max(range.msb, range.lsb);
  for (int index : {first, last})
    if (index < low || index > high)
      lexer_.fail(token.line, "bit " + std::to_string(index) + " lies outside " + token.text + "[" +
                                  std::to_string(range.msb) + ":" + std::to_string(range.lsb) + "]");
  std::vector<std::string> bits;
  const int step = first >= last ? -1 : 1;
  for (int i = first;; i += step) {
    bits.push_back(token.text + "[" + std::to_string(i) + "]");
    if (i == last) break;
  }
  return bits;
}

void Reader::assignment(int line) {
  std::vector<std::string> target = reference("on the left of assign");
  expect(Token::Symbol, "=", "in assign");
  std::vector<std::string> value = reference("on the right of assign");
  expect(Token::Symbol, ";", "after assign");
  for (const std::string& bit : target)
    if (is_constant(bit)) lexer_.fail(line, "assign to a constant");
  if (target.size() != value.size())
    lexer_.fail(line, "assign of " + std::to_string(value.size()) + " bits to " + std::to_string(target.size()));
  assigns_.emplace_back(std::move(target), std::move(value));
  assign_lines_.push_back(line);
}

void Reader::instance(const Token& cell) {
  Instance instance;
  instance.cell = cell.text;
  instance.line = cell.line;
  instance.name = expect(Token::Name, "", "for the instance of " + cell.text).text;
  expect(Token::Symbol, "(", "after instance " + instance.name);
  for (;;) {
    Token token = lexer_.next();
    if (token.kind == Token::Symbol && token.text == ")") break;
    if (token.kind != Token::Symbol || token.text != ".")
      lexer_.fail(token.line, "expected a named connection .PIN(net) in " + instance.name + ", found " + describe(token));
    const Token pin = expect(Token::Name, "", "after '.'");
    expect(Token::Symbol, "(", "after ." + pin.text);
    const Token empty = lexer_.peek();
    if (empty.kind == Token::Symbol && empty.text == ")")
      lexer_.fail(pin.line, "pin " + pin.text + " of " + instance.name + " is left unconnected");
    const std::vector<std::string> bits = reference("on pin " + pin.text);
    if (bits.size() != 1)
      lexer_.fail(pin.line, "pin " + pin.text + " of " + instance.name + " takes " + std::to_string(bits.size()) + " bits");
    expect(Token::Symbol, ")", "after the net of ." + pin.text);
    if (!instance.pins.emplace(pin.text, bits.front()).second)
      lexer_.fail(pin.line, "pin " + pin.text + " of " + instance.name + " is connected twice");
    const Token separator = lexer_.next();
    if (separator.kind == Token::Symbol && separator.text == ")") break;
    if (separator.kind != Token::Symbol || separator.text != ",")
      lexer_.fail(separator.line, "expected ',' or ')' in instance " + instance.name + ", found " + describe(separator));
  }
  expect(Token::Symbol, ";", "after instance " + instance.name);
  for (const Instance& other : netlist_.instances)
    if (other.name == instance.name)
      lexer_.fail(instance.line, "instance " + instance.name + " is given twice (first at line " +
                                     std::to_string(other.line) + ")");
  netlist_.instances.push_back(std::move(instance));
}

Netlist Reader::read() {
  netlist_.path = lexer_.path();
  expect(Token::Name, "module", "at the start");
  netlist_.module = expect(Token::Name, "", "after module").text;

  // Port list; the directions come from the declarations
  std::vector<Token> listed;
  expect(Token::Symbol, "(", "after the module name");
  for (Token token = lexer_.next();; token = lexer_.next()) {
    if (token.kind == Token::Symbol && token.text == ")" && listed.empty()) break;
    if (token.kind != Token::Name) lexer_.fail(token.line, "expected a port name, found " + describe(token));
    listed.push_back(token);
    const Token separator = lexer_.next();
    if (separator.kind == Token::Symbol && separator.text == ")") break;
    if (separator.kind != Token::Symbol || separator.text != ",")
      lexer_.fail(separator.line, "expected ',' or ')' in the port list, found " + describe(separator));
  }
  expect(Token::Symbol, ";", "after the port list");

  for (;;) {
    const Token token = lexer_.next();
    if (token.kind == Token::End) lexer_.fail(token.line, "file ends before endmodule");
    if (token.kind != Token::Name) lexer_.fail(token.line, "expected a statement, found " + describe(token));
    if (token.text == "endmodule") break;
    if (token.text == "input" || token.text == "output" || token.text == "wire") {
      declaration(token.text);
    } else if (token.text == "assign") {
      assignment(token.line);
    } else {
      const Token name = lexer_.peek();
      if (name.kind != Token::Name || token.text == "inout" || token.text == "reg" || token.text == "module")
        lexer_.fail(token.line, "statement " + token.text + " is not read in a mapped netlist");
      instance(token);
    }
  }
  const Token end = lexer_.next();
  if (end.kind != Token::End) lexer_.fail(end.line, "only one module is read, found " + describe(end) + " after endmodule");

  for (const Token& port : listed)
    if (!ports_.count(port.text)) lexer_.fail(port.line, "port " + port.text + " has no input or output declaration");
  if (ports_.size() != listed.size())
    throw PathError(netlist_.path + ": a declared port is missing from the module's port list");
  if (netlist_.inputs.empty() || netlist_.outputs.empty())
    throw PathError(netlist_.path + ": module " + netlist_.module + " needs inputs and outputs");
  if (netlist_.inputs.size() > 24)
    throw PathError(netlist_.path + ": " + std::to_string(netlist_.inputs.size()) +
                    " input bits are more than the 24 that the vector search covers");

  // Nets
  std::set<std::string> port_bits(netlist_.inputs.begin(), netlist_.inputs.end());
  port_bits.insert(netlist_.outputs.begin(), netlist_.outputs.end());
  Joins joins;
  for (const auto& [name, range] : declared_)
    for (const std::string& bit : bits_of(name, 0, true)) joins.find(bit);
  joins.find("1'b0");
  joins.find("1'b1");
  for (std::size_t a = 0; a < assigns_.size(); ++a)
    for (std::size_t k = 0; k < assigns_[a].first.size(); ++k)
      if (!joins.join(assigns_[a].first[k], assigns_[a].second[k], port_bits))
        lexer_.fail(assign_lines_[a], "assign ties 1'b0 to 1'b1");
  for (const auto& [bit, parent] : joins.all()) netlist_.representative[bit] = joins.find(bit);
  return std::move(netlist_);
}

}  // namespace

const std::string& Netlist::net(const std::string& bit) const {
  auto found = representative.find(bit);
  if (found == representative.end()) throw PathError(path + ": no net " + bit);
  return found->second;
}

const Instance& Netlist::instance(const std::string& name) const {
  for (const Instance& candidate : instances)
    if (candidate.name == name) return candidate;
  throw PathError(path + ": no instance " + name);
}

Netlist read_netlist(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw PathError(path + ": cannot read the netlist");
  std::ostringstream text;
  text << file.rdbuf();
  Lexer lexer(text.str(), path);
  return Reader(lexer).read();
}

// ----------------------------------------------------------------------------
//  Cell functions
// ----------------------------------------------------------------------------
class Expression {
 public:
  enum Kind { Input, Constant, Not, And, Or, Xor };
  Kind                                     kind = Constant;
  std::string                              name;
  int                                      value = 0;
  std::vector<std::shared_ptr<Expression>> operands;

  int evaluate(const std::map<std::string, int>& levels) const {
    switch (kind) {
      case Input: {
        auto found = levels.find(name);
        if (found == levels.end()) throw PathError("cell function: no level for input " + name);
        return found->second;
      }
      case Constant: return value;
      case Not:      return 1 - operands[0]->evaluate(levels);
      case And:      return operands[0]->evaluate(levels) & operands[1]->evaluate(levels);
      case Or:       return operands[0]->evaluate(levels) | operands[1]->evaluate(levels);
      case Xor:      return operands[0]->evaluate(levels) ^ operands[1]->evaluate(levels);
    }
    return 0;
  }
};

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

namespace {

// Operators by rising precedence: | then ^ then &, and ~ or ! on one operand
class FunctionParser {
 public:
  FunctionParser(std::string text, const std::set<std::string>& inputs, std::string where)
      : text_(std::move(text)), inputs_(inputs), where_(std::move(where)) {}

  std::shared_ptr<Expression> whole() {
    auto expression = binary(0);
    if (peek() != 0) fail("text after the end of the function");
    return expression;
  }

 private:
  [[noreturn]] void fail(const std::string& message) const {
    throw PathError(where_ + ": " + message + " in '" + trim(text_) + "'");
  }

  char peek() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    return at_ < text_.size() ? text_[at_] : 0;
  }

  std::shared_ptr<Expression> binary(int level) {
    static const char operators[] = "|^&";
    static const Expression::Kind kinds[] = {Expression::Or, Expression::Xor, Expression::And};
    if (level == 3) return unary();
    auto left = binary(level + 1);
    while (peek() == operators[level]) {
      ++at_;
      auto node      = std::make_shared<Expression>();
      node->kind     = kinds[level];
      node->operands = {left, binary(level + 1)};
      left           = node;
    }
    return left;
  }

  std::shared_ptr<Expression> unary() {
    auto node = std::make_shared<Expression>();
    const char c = peek();
    if (c == '~' || c == '!') {
      ++at_;
      node->kind     = Expression::Not;
      node->operands = {unary()};
      return node;
    }
    if (c == '(') {
      ++at_;
      auto inner = binary(0);
      if (peek() != ')') fail("expected ')'");
      ++at_;
      return inner;
    }
    if (text_.compare(at_, 4, "1'b0") == 0 || text_.compare(at_, 4, "1'b1") == 0) {
      node->kind  = Expression::Constant;
      node->value = text_[at_ + 3] == '1';
      at_ += 4;
      return node;
    }
    std::string name;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
      name += text_[at_++];
    if (name.empty()) fail("expected an input, a constant, '~', '!' or '('");
    if (!inputs_.count(name)) fail(name + " is not an input of the cell");
    node->kind = Expression::Input;
    node->name = name;
    return node;
  }

  std::string                  text_;
  const std::set<std::string>& inputs_;
  std::string                  where_;
  std::size_t                  at_ = 0;
};

}  // namespace

int CellModel::evaluate(const std::map<std::string, int>& levels) const { return function->evaluate(levels); }

CellModel read_cell_model(const std::string& path, const std::string& cell) {
  std::ifstream file(path, std::ios::binary);
  if (!file) throw PathError("cell " + cell + ": cannot read its Verilog model " + path);

  // Statements end at ';'. Compiler directives take a line of their own.
  std::vector<std::pair<std::string, int>> statements;
  std::string current;
  int         line = 0, start = 1;
  bool        in_comment = false;
  for (std::string text; std::getline(file, text);) {
    ++line;
    std::string kept;
    for (std::size_t i = 0; i < text.size(); ++i) {
      if (in_comment) {
        if (text.compare(i, 2, "*/") == 0) in_comment = false, ++i;
        continue;
      }
      if (text.compare(i, 2, "//") == 0) break;
      if (text.compare(i, 2, "/*") == 0) {
        in_comment = true;
        ++i;
        continue;
      }
      kept += text[i];
    }
    if (trim(kept).rfind('`', 0) == 0) continue;
    for (char c : kept) {
      if (trim(current).empty()) start = line;
      if (c == ';') {
        statements.emplace_back(trim(current), start);
        current.clear();
      } else {
        current += c;
      }
    }
    current += ' ';
  }

  CellModel model;
  model.name = cell;
  std::string           function_text;
  int                   function_line = 0;
  bool                  in_module     = false;
  const auto fail = [&](int at, const std::string& message) -> void {
    throw PathError(path + ":" + std::to_string(at) + ": " + message);
  };
  for (const auto& [statement, at] : statements) {
    std::istringstream words(statement);
    std::string        keyword;
    words >> keyword;
    if (keyword == "module") {
      std::string name;
      words >> name;
      if (name.substr(0, name.find('(')) != cell) fail(at, "module is not " + cell);
      in_module = true;
    } else if (!in_module) {
      fail(at, "statement before the module of " + cell);
    } else if (keyword == "input" || keyword == "output") {
      std::string rest;
      std::getline(words, rest);
      std::stringstream names(rest);
      for (std::string name; std::getline(names, name, ',');) {
        name = trim(name);
        if (name.empty() || name.find_first_of(" [") != std::string::npos)
          fail(at, "port list '" + rest + "' is not a list of single-bit ports");
        if (keyword == "input") {
          model.inputs.push_back(name);
        } else {
          if (!model.output.empty()) fail(at, "cell " + cell + " has more than one output");
          model.output = name;
        }
      }
    } else if (keyword == "assign") {
      if (!function_text.empty()) fail(at, "cell " + cell + " has a second assign");
      const std::size_t equals = statement.find('=');
      if (equals == std::string::npos) fail(at, "assign without '='");
      if (trim(statement.substr(6, equals - 6)) != model.output || model.output.empty())
        fail(at, "assign does not drive the declared output");
      function_text = statement.substr(equals + 1);
      function_line = at;
    } else {
      fail(at, "statement '" + keyword + "' is not read in a cell model");
    }
  }
  if (trim(current) != "endmodule") throw PathError(path + ":" + std::to_string(line) + ": no endmodule after the last statement");
  if (model.output.empty() || model.inputs.empty() || function_text.empty())
    throw PathError(path + ": cell " + cell + " needs inputs, one output and an assign of its function");

  model.function = parse_function(function_text, model.inputs, path + ":" + std::to_string(function_line));
  return model;
}

std::shared_ptr<Expression> parse_function(const std::string& text, const std::vector<std::string>& inputs,
                                           const std::string& where) {
  const std::set<std::string> names(inputs.begin(), inputs.end());
  return FunctionParser(text, names, where).whole();
}

// ----------------------------------------------------------------------------
//  Evaluation
// ----------------------------------------------------------------------------
Logic::Logic(const Netlist& netlist, std::map<std::string, CellModel> models)
    : netlist_(netlist), models_(std::move(models)) {
  const auto fail = [&](int line, const std::string& message) -> void {
    throw PathError(netlist_.path + (line > 0 ? ":" + std::to_string(line) : "") + ": " + message);
  };

  // Drivers: -1 a primary input or constant, otherwise the instance index
  std::map<std::string, long> driver;
  driver["1'b0"] = -1;
  driver["1'b1"] = -1;
  for (const std::string& bit : netlist_.inputs) {
    const std::string& net = netlist_.net(bit);
    if (driver.count(net)) fail(0, "input " + bit + " is tied to another input or a constant");
    driver[net] = -1;
  }
  for (std::size_t i = 0; i < netlist_.instances.size(); ++i) {
    const Instance& instance = netlist_.instances[i];
    auto model = models_.find(instance.cell);
    if (model == models_.end()) fail(instance.line, "no cell model for " + instance.cell);
    for (const auto& [pin, bit] : instance.pins)
      if (pin != model->second.output &&
          std::find(model->second.inputs.begin(), model->second.inputs.end(), pin) == model->second.inputs.end())
        fail(instance.line, instance.cell + " has no pin " + pin + " (instance " + instance.name + ")");
    for (const std::string& pin : model->second.inputs)
      if (!instance.pins.count(pin)) fail(instance.line, "pin " + pin + " of " + instance.name + " is not connected");
    if (!instance.pins.count(model->second.output))
      fail(instance.line, "output " + model->second.output + " of " + instance.name + " is not connected");
    const std::string& net = netlist_.net(instance.pins.at(model->second.output));
    if (driver.count(net))
      fail(instance.line, "net " + net + " has a second driver, " + instance.name);
    driver[net] = static_cast<long>(i);
  }
  for (const Instance& instance : netlist_.instances)
    for (const std::string& pin : models_.at(instance.cell).inputs)
      if (!driver.count(netlist_.net(instance.pins.at(pin))))
        fail(instance.line, "net " + netlist_.net(instance.pins.at(pin)) + " on " + instance.name + "/" + pin +
                                " has no driver");
  for (const std::string& bit : netlist_.outputs)
    if (!driver.count(netlist_.net(bit))) fail(0, "output " + bit + " has no driver");

  // Each instance after the instances that drive its inputs
  std::vector<int> state(netlist_.instances.size(), 0);
  std::function<void(std::size_t)> visit = [&](std::size_t i) {
    if (state[i] == 2) return;
    const Instance& instance = netlist_.instances[i];
    if (state[i] == 1) fail(instance.line, "instance " + instance.name + " lies on a combinational loop");
    state[i] = 1;
    for (const std::string& pin : models_.at(instance.cell).inputs) {
      const long source = driver.at(netlist_.net(instance.pins.at(pin)));
      if (source >= 0) visit(static_cast<std::size_t>(source));
    }
    state[i] = 2;
    order_.push_back(i);
  };
  for (std::size_t i = 0; i < netlist_.instances.size(); ++i) visit(i);
}

std::map<std::string, int> Logic::evaluate(std::uint64_t vector) const {
  std::map<std::string, int> levels{{"1'b0", 0}, {"1'b1", 1}};
  for (std::size_t k = 0; k < netlist_.inputs.size(); ++k)
    levels[netlist_.net(netlist_.inputs[k])] = static_cast<int>((vector >> k) & 1u);
  std::map<std::string, int> pins;
  for (std::size_t i : order_) {
    const Instance&  instance = netlist_.instances[i];
    const CellModel& model    = models_.at(instance.cell);
    pins.clear();
    for (const std::string& pin : model.inputs) pins[pin] = levels.at(netlist_.net(instance.pins.at(pin)));
    levels[netlist_.net(instance.pins.at(model.output))] = model.evaluate(pins);
  }
  return levels;
}

}  // namespace uftex::paths
